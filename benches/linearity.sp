* linearity: static INL and DNL, both ranges

.include ../spice/duidac_core.sp

* supplies and reference: the DAC powers up from 0 V, the reference is present throughout
Vsup vsup 0 PWL(0 0 10u {vdd})
Rsup vsup vdd 1  $ supply source impedance
Vrsup vrsup 0 {vdd}  $ the reference's own supply (iref is the bench's)
Iref vrsup iref dc 1u  $ 1 uA into the iref pin
Rref vrsup iref 10g  $ its output impedance (a cascoded source)
Vrng rngs 0 {vdd}  $ range select: vdd = high range (16 uA), 0 = low range (4 uA)
Rrng rngs rng 1k

* TIA: common mode and input held at 0.75 V through 1 kOhm
Vvcm vcms 0 0.75
Rvcm vcms vcm 1k
Vio iom iout 0  $ output (sink) current, read through a zero-volt source: positive into the pin
Rtia iom tia 1k
Vtia tia 0 0.75

* code index k: 0, 1, 2, 3 = codes 0, 255, 127, 128, each held 10 us after a 150 us start-up
* Code edges stay at 20 ns: 2 us ramps through the level stages stopped a slow_cold run with "timestep too small".
Vk k 0 PWL(0 0 150.5u 0 150.52u 1 160.5u 1 160.52u 2 170.5u 2 170.52u 3)

* level stages driven through 1 kOhm, each cell as it stands in those codes; the latches have no
* static state, so the bench holds duidac_an (F4)
Bq1 qs1 0 V = {vdd}*pwl(v(k), 0,0, 1,1, 2,1, 3,1)
Bqb1 qbs1 0 V = {vdd}*(1-pwl(v(k), 0,0, 1,1, 2,1, 3,1))
Rq1 qs1 q1 1k
Rqb1 qbs1 qb1 1k
Bq2 qs2 0 V = {vdd}*pwl(v(k), 0,0, 1,1, 2,1, 3,1)
Bqb2 qbs2 0 V = {vdd}*(1-pwl(v(k), 0,0, 1,1, 2,1, 3,1))
Rq2 qs2 q2 1k
Rqb2 qbs2 qb2 1k
Bq3 qs3 0 V = {vdd}*pwl(v(k), 0,0, 1,1, 2,1, 3,1)
Bqb3 qbs3 0 V = {vdd}*(1-pwl(v(k), 0,0, 1,1, 2,1, 3,1))
Rq3 qs3 q3 1k
Rqb3 qbs3 qb3 1k
Bq4 qs4 0 V = {vdd}*pwl(v(k), 0,0, 1,1, 2,1, 3,1)
Bqb4 qbs4 0 V = {vdd}*(1-pwl(v(k), 0,0, 1,1, 2,1, 3,1))
Rq4 qs4 q4 1k
Rqb4 qbs4 qb4 1k
Bq5 qs5 0 V = {vdd}*pwl(v(k), 0,0, 1,1, 2,1, 3,1)
Bqb5 qbs5 0 V = {vdd}*(1-pwl(v(k), 0,0, 1,1, 2,1, 3,1))
Rq5 qs5 q5 1k
Rqb5 qbs5 qb5 1k
Bq6 qs6 0 V = {vdd}*pwl(v(k), 0,0, 1,1, 2,1, 3,1)
Bqb6 qbs6 0 V = {vdd}*(1-pwl(v(k), 0,0, 1,1, 2,1, 3,1))
Rq6 qs6 q6 1k
Rqb6 qbs6 qb6 1k
Bq7 qs7 0 V = {vdd}*pwl(v(k), 0,0, 1,1, 2,1, 3,1)
Bqb7 qbs7 0 V = {vdd}*(1-pwl(v(k), 0,0, 1,1, 2,1, 3,1))
Rq7 qs7 q7 1k
Rqb7 qbs7 qb7 1k
Bq8 qs8 0 V = {vdd}*pwl(v(k), 0,0, 1,1, 2,0, 3,1)
Bqb8 qbs8 0 V = {vdd}*(1-pwl(v(k), 0,0, 1,1, 2,0, 3,1))
Rq8 qs8 q8 1k
Rqb8 qbs8 qb8 1k
Bq9 qs9 0 V = {vdd}*pwl(v(k), 0,0, 1,1, 2,0, 3,0)
Bqb9 qbs9 0 V = {vdd}*(1-pwl(v(k), 0,0, 1,1, 2,0, 3,0))
Rq9 qs9 q9 1k
Rqb9 qbs9 qb9 1k
Bq10 qs10 0 V = {vdd}*pwl(v(k), 0,0, 1,1, 2,0, 3,0)
Bqb10 qbs10 0 V = {vdd}*(1-pwl(v(k), 0,0, 1,1, 2,0, 3,0))
Rq10 qs10 q10 1k
Rqb10 qbs10 qb10 1k
Bq11 qs11 0 V = {vdd}*pwl(v(k), 0,0, 1,1, 2,0, 3,0)
Bqb11 qbs11 0 V = {vdd}*(1-pwl(v(k), 0,0, 1,1, 2,0, 3,0))
Rq11 qs11 q11 1k
Rqb11 qbs11 qb11 1k
Bq12 qs12 0 V = {vdd}*pwl(v(k), 0,0, 1,1, 2,0, 3,0)
Bqb12 qbs12 0 V = {vdd}*(1-pwl(v(k), 0,0, 1,1, 2,0, 3,0))
Rq12 qs12 q12 1k
Rqb12 qbs12 qb12 1k
Bq13 qs13 0 V = {vdd}*pwl(v(k), 0,0, 1,1, 2,0, 3,0)
Bqb13 qbs13 0 V = {vdd}*(1-pwl(v(k), 0,0, 1,1, 2,0, 3,0))
Rq13 qs13 q13 1k
Rqb13 qbs13 qb13 1k
Bq14 qs14 0 V = {vdd}*pwl(v(k), 0,0, 1,1, 2,0, 3,0)
Bqb14 qbs14 0 V = {vdd}*(1-pwl(v(k), 0,0, 1,1, 2,0, 3,0))
Rq14 qs14 q14 1k
Rqb14 qbs14 qb14 1k
Bq15 qs15 0 V = {vdd}*pwl(v(k), 0,0, 1,1, 2,0, 3,0)
Bqb15 qbs15 0 V = {vdd}*(1-pwl(v(k), 0,0, 1,1, 2,0, 3,0))
Rq15 qs15 q15 1k
Rqb15 qbs15 qb15 1k
Bq16 qs16 0 V = {vdd}*pwl(v(k), 0,0, 1,1, 2,1, 3,0)
Bqb16 qbs16 0 V = {vdd}*(1-pwl(v(k), 0,0, 1,1, 2,1, 3,0))
Rq16 qs16 q16 1k
Rqb16 qbs16 qb16 1k
Bq17 qs17 0 V = {vdd}*pwl(v(k), 0,0, 1,1, 2,1, 3,0)
Bqb17 qbs17 0 V = {vdd}*(1-pwl(v(k), 0,0, 1,1, 2,1, 3,0))
Rq17 qs17 q17 1k
Rqb17 qbs17 qb17 1k
Bq18 qs18 0 V = {vdd}*pwl(v(k), 0,0, 1,1, 2,1, 3,0)
Bqb18 qbs18 0 V = {vdd}*(1-pwl(v(k), 0,0, 1,1, 2,1, 3,0))
Rq18 qs18 q18 1k
Rqb18 qbs18 qb18 1k
Bq19 qs19 0 V = {vdd}*pwl(v(k), 0,0, 1,1, 2,1, 3,0)
Bqb19 qbs19 0 V = {vdd}*(1-pwl(v(k), 0,0, 1,1, 2,1, 3,0))
Rq19 qs19 q19 1k
Rqb19 qbs19 qb19 1k

XDUT vdd 0 iref vcm rng q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 qb16 qb17 qb18 qb19 iout dump duidac_an

* reltol 1e-5 with the default vntol reads within 0.0001 LSB of reltol 1e-6 and vntol 1e-9, at a quarter of the cost
* chgtol 1e-12 C (default 1e-14): no latch here, codes come from static sources; the run takes 45 %
* less CPU and reads the same DNL and INL to 0.000001 LSB at tt
.option reltol=1e-5 method=gear klu chgtol=1e-12
.control
set wr_singlescale
set wr_vecnames

* high range: power up, then hold codes 0, 255, 127, 128; read at the end of each hold (tools/linearity.py)
save v(k) i(vio) v(dump) v(vcm) v(xdut.vdrvh) v(xdut.xbias.vref) @n.xdut.xarr.xc1.xmp.nsg13_lv_nmos[ids] @n.xdut.xarr.xc2.xmp.nsg13_lv_nmos[ids] @n.xdut.xarr.xc3.xmp.nsg13_lv_nmos[ids] @n.xdut.xarr.xc4.xmp.nsg13_lv_nmos[ids] @n.xdut.xarr.xc5.xmp.nsg13_lv_nmos[ids] @n.xdut.xarr.xc6.xmp.nsg13_lv_nmos[ids] @n.xdut.xarr.xc7.xmp.nsg13_lv_nmos[ids] @n.xdut.xarr.xc8.xmp.nsg13_lv_nmos[ids] @n.xdut.xarr.xc9.xmp.nsg13_lv_nmos[ids] @n.xdut.xarr.xc10.xmp.nsg13_lv_nmos[ids] @n.xdut.xarr.xc11.xmp.nsg13_lv_nmos[ids] @n.xdut.xarr.xc12.xmp.nsg13_lv_nmos[ids] @n.xdut.xarr.xc13.xmp.nsg13_lv_nmos[ids] @n.xdut.xarr.xc14.xmp.nsg13_lv_nmos[ids] @n.xdut.xarr.xc15.xmp.nsg13_lv_nmos[ids] @n.xdut.xarr.xc16.xmp.nsg13_lv_nmos[ids] @n.xdut.xarr.xc17.xmp.nsg13_lv_nmos[ids] @n.xdut.xarr.xc18.xmp.nsg13_lv_nmos[ids] @n.xdut.xarr.xc19.xmp.nsg13_lv_nmos[ids]
tran 0.5u 180u 0 1u uic
linearize
let iout = i(vio)
let cell1 = @n.xdut.xarr.xc1.xmp.nsg13_lv_nmos[ids]
let cell2 = @n.xdut.xarr.xc2.xmp.nsg13_lv_nmos[ids]
let cell3 = @n.xdut.xarr.xc3.xmp.nsg13_lv_nmos[ids]
let cell4 = @n.xdut.xarr.xc4.xmp.nsg13_lv_nmos[ids]
let cell5 = @n.xdut.xarr.xc5.xmp.nsg13_lv_nmos[ids]
let cell6 = @n.xdut.xarr.xc6.xmp.nsg13_lv_nmos[ids]
let cell7 = @n.xdut.xarr.xc7.xmp.nsg13_lv_nmos[ids]
let cell8 = @n.xdut.xarr.xc8.xmp.nsg13_lv_nmos[ids]
let cell9 = @n.xdut.xarr.xc9.xmp.nsg13_lv_nmos[ids]
let cell10 = @n.xdut.xarr.xc10.xmp.nsg13_lv_nmos[ids]
let cell11 = @n.xdut.xarr.xc11.xmp.nsg13_lv_nmos[ids]
let cell12 = @n.xdut.xarr.xc12.xmp.nsg13_lv_nmos[ids]
let cell13 = @n.xdut.xarr.xc13.xmp.nsg13_lv_nmos[ids]
let cell14 = @n.xdut.xarr.xc14.xmp.nsg13_lv_nmos[ids]
let cell15 = @n.xdut.xarr.xc15.xmp.nsg13_lv_nmos[ids]
let cell16 = @n.xdut.xarr.xc16.xmp.nsg13_lv_nmos[ids]
let cell17 = @n.xdut.xarr.xc17.xmp.nsg13_lv_nmos[ids]
let cell18 = @n.xdut.xarr.xc18.xmp.nsg13_lv_nmos[ids]
let cell19 = @n.xdut.xarr.xc19.xmp.nsg13_lv_nmos[ids]
wrdata lin_high.dat v(k) iout v(dump) cell1 cell2 cell3 cell4 cell5 cell6 cell7 cell8 cell9 cell10 cell11 cell12 cell13 cell14 cell15 cell16 cell17 cell18 cell19
* offsets at the end of the run (code 128): regulator (dump from vcm) and vdrvh buffer (from its reference)
let last = length(time) - 1
let dump_off_high_mv = 1000 * (v(dump)[last] - v(vcm)[last])
let vdrvh_off_high_mv = 1000 * (v(xdut.vdrvh)[last] - v(xdut.xbias.vref)[last])
print dump_off_high_mv vdrvh_off_high_mv

* low range
alter vrng dc=0
save v(k) i(vio) v(dump) v(vcm) v(xdut.vdrvh) v(xdut.xbias.vref) @n.xdut.xarr.xc1.xmp.nsg13_lv_nmos[ids] @n.xdut.xarr.xc2.xmp.nsg13_lv_nmos[ids] @n.xdut.xarr.xc3.xmp.nsg13_lv_nmos[ids] @n.xdut.xarr.xc4.xmp.nsg13_lv_nmos[ids] @n.xdut.xarr.xc5.xmp.nsg13_lv_nmos[ids] @n.xdut.xarr.xc6.xmp.nsg13_lv_nmos[ids] @n.xdut.xarr.xc7.xmp.nsg13_lv_nmos[ids] @n.xdut.xarr.xc8.xmp.nsg13_lv_nmos[ids] @n.xdut.xarr.xc9.xmp.nsg13_lv_nmos[ids] @n.xdut.xarr.xc10.xmp.nsg13_lv_nmos[ids] @n.xdut.xarr.xc11.xmp.nsg13_lv_nmos[ids] @n.xdut.xarr.xc12.xmp.nsg13_lv_nmos[ids] @n.xdut.xarr.xc13.xmp.nsg13_lv_nmos[ids] @n.xdut.xarr.xc14.xmp.nsg13_lv_nmos[ids] @n.xdut.xarr.xc15.xmp.nsg13_lv_nmos[ids] @n.xdut.xarr.xc16.xmp.nsg13_lv_nmos[ids] @n.xdut.xarr.xc17.xmp.nsg13_lv_nmos[ids] @n.xdut.xarr.xc18.xmp.nsg13_lv_nmos[ids] @n.xdut.xarr.xc19.xmp.nsg13_lv_nmos[ids]
tran 0.5u 180u 0 1u uic
linearize
let iout = i(vio)
let cell1 = @n.xdut.xarr.xc1.xmp.nsg13_lv_nmos[ids]
let cell2 = @n.xdut.xarr.xc2.xmp.nsg13_lv_nmos[ids]
let cell3 = @n.xdut.xarr.xc3.xmp.nsg13_lv_nmos[ids]
let cell4 = @n.xdut.xarr.xc4.xmp.nsg13_lv_nmos[ids]
let cell5 = @n.xdut.xarr.xc5.xmp.nsg13_lv_nmos[ids]
let cell6 = @n.xdut.xarr.xc6.xmp.nsg13_lv_nmos[ids]
let cell7 = @n.xdut.xarr.xc7.xmp.nsg13_lv_nmos[ids]
let cell8 = @n.xdut.xarr.xc8.xmp.nsg13_lv_nmos[ids]
let cell9 = @n.xdut.xarr.xc9.xmp.nsg13_lv_nmos[ids]
let cell10 = @n.xdut.xarr.xc10.xmp.nsg13_lv_nmos[ids]
let cell11 = @n.xdut.xarr.xc11.xmp.nsg13_lv_nmos[ids]
let cell12 = @n.xdut.xarr.xc12.xmp.nsg13_lv_nmos[ids]
let cell13 = @n.xdut.xarr.xc13.xmp.nsg13_lv_nmos[ids]
let cell14 = @n.xdut.xarr.xc14.xmp.nsg13_lv_nmos[ids]
let cell15 = @n.xdut.xarr.xc15.xmp.nsg13_lv_nmos[ids]
let cell16 = @n.xdut.xarr.xc16.xmp.nsg13_lv_nmos[ids]
let cell17 = @n.xdut.xarr.xc17.xmp.nsg13_lv_nmos[ids]
let cell18 = @n.xdut.xarr.xc18.xmp.nsg13_lv_nmos[ids]
let cell19 = @n.xdut.xarr.xc19.xmp.nsg13_lv_nmos[ids]
wrdata lin_low.dat v(k) iout v(dump) cell1 cell2 cell3 cell4 cell5 cell6 cell7 cell8 cell9 cell10 cell11 cell12 cell13 cell14 cell15 cell16 cell17 cell18 cell19
* offsets at the end of the run (code 128): regulator (dump from vcm) and vdrvh buffer (from its reference)
let last = length(time) - 1
let dump_off_low_mv = 1000 * (v(dump)[last] - v(vcm)[last])
let vdrvh_off_low_mv = 1000 * (v(xdut.vdrvh)[last] - v(xdut.xbias.vref)[last])
print dump_off_low_mv vdrvh_off_low_mv
* CPU time of the analyses, for the README's table of bench times (tools/bench_times.py)
rusage time
.endc
.end
