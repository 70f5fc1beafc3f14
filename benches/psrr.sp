* psrr: supply rejection at code 255, both ranges

.include ../spice/duidac_core.sp

.csparam vddc = {vdd}  $ the corner's supply, for the alter statements below

Vsup vsup 0 dc {vdd} ac 1 PWL(0 {vdd} 20u {vdd} 21u {vdd-0.01} 51u {vdd-0.01} 52u {vdd})
Rsup vsup vdd 1  $ supply source impedance
Vrsup vrsup 0 {vdd}  $ the reference's own supply (iref is the bench's), clean
Iref vrsup iref dc 1u  $ 1 uA into the iref pin
Rref vrsup iref 10g  $ its output impedance (a cascoded source)
Vrng rngs 0 {vdd}
Rrng rngs rng 1k
Vvcm vcms 0 0.75
Rvcm vcms vcm 1k  $ TIA common-mode output impedance
Vio iom iout 0  $ output (sink) current, read through a zero-volt source: positive into the pin
Rtia iom tia 1k  $ TIA input
Vtia tia 0 0.75  $ TIA virtual ground, at vcm

* code 255: q high from the supply node, qb low, 1 kOhm each
Rq1 vdd q1 1k
Rq2 vdd q2 1k
Rq3 vdd q3 1k
Rq4 vdd q4 1k
Rq5 vdd q5 1k
Rq6 vdd q6 1k
Rq7 vdd q7 1k
Rq8 vdd q8 1k
Rq9 vdd q9 1k
Rq10 vdd q10 1k
Rq11 vdd q11 1k
Rq12 vdd q12 1k
Rq13 vdd q13 1k
Rq14 vdd q14 1k
Rq15 vdd q15 1k
Rq16 vdd q16 1k
Rq17 vdd q17 1k
Rq18 vdd q18 1k
Rq19 vdd q19 1k
Rqb1 qb1 0 1k
Rqb2 qb2 0 1k
Rqb3 qb3 0 1k
Rqb4 qb4 0 1k
Rqb5 qb5 0 1k
Rqb6 qb6 0 1k
Rqb7 qb7 0 1k
Rqb8 qb8 0 1k
Rqb9 qb9 0 1k
Rqb10 qb10 0 1k
Rqb11 qb11 0 1k
Rqb12 qb12 0 1k
Rqb13 qb13 0 1k
Rqb14 qb14 0 1k
Rqb15 qb15 0 1k
Rqb16 qb16 0 1k
Rqb17 qb17 0 1k
Rqb18 qb18 0 1k
Rqb19 qb19 0 1k

XDUT vdd 0 iref vcm rng q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 qb16 qb17 qb18 qb19 iout dump duidac_an

* starting guess and gmin stepping as in the loop bench (benches/loop.sp)
.nodeset v(xdut.xbias.r)=0.6 v(xdut.vbn)=0.3
.option noopiter

.control
set wr_singlescale
set wr_vecnames
foreach rg 1 0
  if $rg = 1
    alter vrng dc = $&vddc
    set rt = hi
  else
    alter vrng dc = 0
    set rt = lo
  end
  op
  let iout_ua = 1e6 * i(vio)
  echo op_iout_{$rt}_ua = $&iout_ua
  ac dec 20 100 10meg
  let iac = i(vio)
  wrdata psrr_ac_{$rt}.dat iac
  tran 0.1u 100u 0 0.5u
  let idip = i(vio)
  wrdata psrr_dip_{$rt}.dat idip
end
* CPU time of the analyses, for the README's table of bench times (tools/bench_times.py)
rusage time
shell sh $ROOT/tools/ngspice_cpu.sh
.endc
.end
