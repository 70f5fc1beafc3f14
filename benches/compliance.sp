* compliance: full-scale current as the output and the dump node move together from 0.65 to 0.9 V
*
* Code 255 in each range (all 19 level stages fed from static code levels through 1 kOhm: duidac_an);
* the TIA's virtual ground tia is swept from 0.65 to 0.9 V in 25 mV steps and vcm follows it through the
* TIA's 1 kOhm common-mode output, so the regulator moves the dump node with the output. Code 0 at 0.75 V
* gives each range's end-point LSB = (I(255) - I(0)) / 255. reltol 1e-6, vntol 1e-9 (F9).
* Figures: dfs_high_lsb, dfs_low_lsb = (largest - smallest full-scale current over the sweep) / LSB;
* fs_ratio = (I(255) - I(0)) high / (I(255) - I(0)) low at 0.75 V; at 0.65 V (F3) the node-X margins of
* MSB cell 1: x_margin_cas_mv = V(X) - V(S) (cascode drain-source), x_margin_sw_mv = V(iout) - V(X)
* (on switch drain-source), and dump_err_mv, the worst |V(dump) - V(vcm)| over the sweep.

.include ../spice/duidac_core.sp

.csparam vddc = {vdd}  $ the corner's supply, for the alter statements below
Vsup vsup 0 {vdd}
Rsup vsup vdd 1  $ supply source impedance
Vrsup vrsup 0 {vdd}  $ the reference's own supply (iref is the bench's)
Iref vrsup iref dc 1u  $ 1 uA into the iref pin
Rref vrsup iref 10g  $ its output impedance (a cascoded source)
Vrng rngs 0 {vdd}  $ range: vdd = high (16 uA), 0 = low (4 uA)
Rrng rngs rng 1k
Vtia tia 0 0.75  $ TIA virtual ground (swept)
Rvcm tia vcm 1k  $ vcm: the TIA's common-mode output, following its virtual ground
Vio iom iout 0  $ output (sink) current, positive into the pin
Rtia iom tia 1k  $ TIA input

* code levels: q (cells to the output) and qb (cells to dump), one source each, 1 kOhm to every stage input
Vq qs 0 {vdd}
Vqb qbs 0 0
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

.option reltol=1e-6 vntol=1e-9
.control
* each analysis makes a new plot: scalars are carried between them in variables
alter vrng dc=$&vddc
alter vq dc=$&vddc
alter vqb dc=0
dc vtia 0.65 0.9 0.025
let t1 = vecmax(i(vio)) - vecmin(i(vio))
set dfs_h = $&t1
let t2 = i(vio)[4]
set fs_h = $&t2
let t3 = vecmax(abs(v(dump) - v(vcm)))
set dd_h = $&t3
let t4 = v(xdut.xarr.xc1.x)[0] - v(xdut.xarr.xc1.s)[0]
set xc_h = $&t4
let t5 = v(iout)[0] - v(xdut.xarr.xc1.x)[0]
set xs_h = $&t5
alter vrng dc=0
dc vtia 0.65 0.9 0.025
let t1 = vecmax(i(vio)) - vecmin(i(vio))
set dfs_l = $&t1
let t2 = i(vio)[4]
set fs_l = $&t2
let t3 = vecmax(abs(v(dump) - v(vcm)))
set dd_l = $&t3
let t4 = v(xdut.xarr.xc1.x)[0] - v(xdut.xarr.xc1.s)[0]
set xc_l = $&t4
let t5 = v(iout)[0] - v(xdut.xarr.xc1.x)[0]
set xs_l = $&t5
alter vq dc=0
alter vqb dc=$&vddc
dc vtia 0.75 0.75 0.01
let t6 = i(vio)
set z_l = $&t6
alter vrng dc=$&vddc
dc vtia 0.75 0.75 0.01
let z_h = i(vio)
let lsb_h = ($fs_h - z_h) / 255
let lsb_l = ($fs_l - $z_l) / 255
let dfs_high_lsb = $dfs_h / lsb_h
let dfs_low_lsb = $dfs_l / lsb_l
let fs_ratio = lsb_h / lsb_l
let x_margin_cas_mv = 1000 * min($xc_h, $xc_l)
let x_margin_sw_mv = 1000 * min($xs_h, $xs_l)
let dump_err_mv = 1000 * max($dd_h, $dd_l)
let lsb_high_na = 1e9 * lsb_h
let lsb_low_na = 1e9 * lsb_l
print dfs_high_lsb dfs_low_lsb fs_ratio x_margin_cas_mv x_margin_sw_mv dump_err_mv lsb_high_na lsb_low_na
* CPU time of the analyses, for the README's table of bench times (tools/bench_times.py)
rusage time
.endc
.end
