* compliance: full-scale current as the output and the dump node move together from 0.65 to 0.9 V

.include ../spice/duidac_core.sp

* supplies and reference
Vsup vsup 0 {vdd}
Rsup vsup vdd 1  $ supply source impedance
Vrsup vrsup 0 {vdd}  $ the reference's own supply (iref is the bench's)
Iref vrsup iref dc 1u  $ 1 uA into the iref pin
Rref vrsup iref 10g  $ its output impedance (a cascoded source)
Vrng rngs 0 {vdd}  $ range: vdd = high (16 uA), 0 = low (4 uA)
Rrng rngs rng 1k

* TIA: virtual ground stepped 0.65 to 0.9 V in 25 mV, 10 us a point, after 30 us at 0.65 V; vcm follows
* it through the common-mode output's 1 kOhm. Index k names the point (tools/compliance.py reads its end).
Vk k 0 PWL(0 0 30.5u 0 30.52u 1 40.5u 1 40.52u 2 50.5u 2 50.52u 3 60.5u 3 60.52u 4 70.5u 4
+ 70.52u 5 80.5u 5 80.52u 6 90.5u 6 90.52u 7 100.5u 7 100.52u 8 110.5u 8 110.52u 9 120.5u 9
+ 120.52u 10 130.5u 10 130.52u 11 140.5u 11 140.52u 12)
Vtia tia 0 PWL(0 0.65 40.5u 0.650 40.52u 0.675 50.5u 0.675 50.52u 0.700 60.5u 0.700 60.52u 0.725
+ 70.5u 0.725 70.52u 0.750 80.5u 0.750 80.52u 0.775 90.5u 0.775 90.52u 0.800 100.5u 0.800
+ 100.52u 0.825 110.5u 0.825 110.52u 0.850 120.5u 0.850 120.52u 0.875 130.5u 0.875 130.52u 0.900
+ 140.5u 0.900 140.52u 0.750)
Rvcm tia vcm 1k  $ vcm: the TIA's common-mode output, following its virtual ground
Vio iom iout 0  $ output (sink) current, positive into the pin
Rtia iom tia 1k  $ TIA input

* code levels: 255 through the sweep, then 0 at 0.75 V (k = 12); q and qb one source each, 1 kOhm to every stage input
Vq qs 0 PWL(0 {vdd} 140.5u {vdd} 140.52u 0)
Vqb qbs 0 PWL(0 0 140.5u 0 140.52u {vdd})
Rq1 qs q1 1k
Rq2 qs q2 1k
Rq3 qs q3 1k
Rq4 qs q4 1k
Rq5 qs q5 1k
Rq6 qs q6 1k
Rq7 qs q7 1k
Rq8 qs q8 1k
Rq9 qs q9 1k
Rq10 qs q10 1k
Rq11 qs q11 1k
Rq12 qs q12 1k
Rq13 qs q13 1k
Rq14 qs q14 1k
Rq15 qs q15 1k
Rq16 qs q16 1k
Rq17 qs q17 1k
Rq18 qs q18 1k
Rq19 qs q19 1k
Rqb1 qbs qb1 1k
Rqb2 qbs qb2 1k
Rqb3 qbs qb3 1k
Rqb4 qbs qb4 1k
Rqb5 qbs qb5 1k
Rqb6 qbs qb6 1k
Rqb7 qbs qb7 1k
Rqb8 qbs qb8 1k
Rqb9 qbs qb9 1k
Rqb10 qbs qb10 1k
Rqb11 qbs qb11 1k
Rqb12 qbs qb12 1k
Rqb13 qbs qb13 1k
Rqb14 qbs qb14 1k
Rqb15 qbs qb15 1k
Rqb16 qbs qb16 1k
Rqb17 qbs qb17 1k
Rqb18 qbs qb18 1k
Rqb19 qbs qb19 1k
XDUT vdd 0 iref vcm rng q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 qb16 qb17 qb18 qb19 iout dump duidac_an

* Start from the operating point, as the static-code benches do (doc/failures.md, 49): a supply ramp stopped
* this bench at ss, 1.32 V, -20 C during power-up.
.nodeset v(xdut.xbias.r)=0.6 v(xdut.vbn)=0.3
.option noopiter
* reltol 1e-5: within 0.0001 LSB of 1e-6 with vntol 1e-9 in the linearity bench, at a quarter of the cost
* chgtol 1e-12 C: no latch here (see linearity.sp)
.option reltol=1e-5 method=gear klu chgtol=1e-12
.control
set wr_singlescale
set wr_vecnames
* node X and S of MSB cell 1 by their names in the drawn array's flat extracted netlist (xc1/x is xc1_x)
save v(k) i(vio) v(dump) v(vcm) v(iout) v(xdut.xarr.xc1_x) v(xdut.xarr.xc1_s)

* high range, from its operating point
tran 0.5u 150.5u 0 1u
linearize
let iout_a = i(vio)
let x1 = v(xdut.xarr.xc1_x)
let s1 = v(xdut.xarr.xc1_s)
wrdata comp_high.dat v(k) iout_a v(dump) v(vcm) v(iout) x1 s1

* low range, from its operating point
alter vrng dc=0
tran 0.5u 150.5u 0 1u
linearize
let iout_a = i(vio)
let x1 = v(xdut.xarr.xc1_x)
let s1 = v(xdut.xarr.xc1_s)
wrdata comp_low.dat v(k) iout_a v(dump) v(vcm) v(iout) x1 s1

* CPU time of the analyses, for the README's table of bench times (tools/bench_times.py)
rusage time
shell sh $ROOT/tools/ngspice_cpu.sh
.endc
.end
