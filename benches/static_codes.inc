* static codes: the DAC at its operating point with codes held from static sources, both ranges

* supplies and reference
Vsup vsup 0 {vdd}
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

* state index k: 0 is code 0 from the operating point to 10.5 us; states 1 to 19 turn the cells on one at a
* time (b0, b1, b2, b3, then t1 to t15), so state 19 is code 255; state 20 is code 128, state 21 code 127.
* Each state is held 4 us and read at the end of its hold (tools/linearity.py): against 10 us holds the
* cells read the same within 0.00004 LSB at tt and the check codes within 0.0008 LSB, at 23 % fewer time points.
* Code edges stay at 20 ns: 2 us ramps through the level stages stopped a slow_cold run with "timestep too small".
Vk k 0 PWL(0 0 10.5u 0 10.52u 1 14.5u 1 14.52u 2 18.5u 2 18.52u 3 22.5u 3 22.52u 4 26.5u 4
+ 26.52u 5 30.5u 5 30.52u 6 34.5u 6 34.52u 7 38.5u 7 38.52u 8 42.5u 8 42.52u 9 46.5u 9
+ 46.52u 10 50.5u 10 50.52u 11 54.5u 11 54.52u 12 58.5u 12 58.52u 13 62.5u 13 62.52u 14
+ 66.5u 14 66.52u 15 70.5u 15 70.52u 16 74.5u 16 74.52u 17 78.5u 17 78.52u 18 82.5u 18
+ 82.52u 19 86.5u 19 86.52u 20 90.5u 20 90.52u 21)

* level stages driven through 1 kOhm, each cell as the states above set it; the latches have no static
* state, so the bench holds duidac_an (F4)
Vq1 qs1 0 PWL(0 0 26.5u 0 26.52u {vdd})
Vqb1 qbs1 0 PWL(0 {vdd} 26.5u {vdd} 26.52u 0)
Rq1 qs1 q1 1k
Rqb1 qbs1 qb1 1k
Vq2 qs2 0 PWL(0 0 30.5u 0 30.52u {vdd})
Vqb2 qbs2 0 PWL(0 {vdd} 30.5u {vdd} 30.52u 0)
Rq2 qs2 q2 1k
Rqb2 qbs2 qb2 1k
Vq3 qs3 0 PWL(0 0 34.5u 0 34.52u {vdd})
Vqb3 qbs3 0 PWL(0 {vdd} 34.5u {vdd} 34.52u 0)
Rq3 qs3 q3 1k
Rqb3 qbs3 qb3 1k
Vq4 qs4 0 PWL(0 0 38.5u 0 38.52u {vdd})
Vqb4 qbs4 0 PWL(0 {vdd} 38.5u {vdd} 38.52u 0)
Rq4 qs4 q4 1k
Rqb4 qbs4 qb4 1k
Vq5 qs5 0 PWL(0 0 42.5u 0 42.52u {vdd})
Vqb5 qbs5 0 PWL(0 {vdd} 42.5u {vdd} 42.52u 0)
Rq5 qs5 q5 1k
Rqb5 qbs5 qb5 1k
Vq6 qs6 0 PWL(0 0 46.5u 0 46.52u {vdd})
Vqb6 qbs6 0 PWL(0 {vdd} 46.5u {vdd} 46.52u 0)
Rq6 qs6 q6 1k
Rqb6 qbs6 qb6 1k
Vq7 qs7 0 PWL(0 0 50.5u 0 50.52u {vdd})
Vqb7 qbs7 0 PWL(0 {vdd} 50.5u {vdd} 50.52u 0)
Rq7 qs7 q7 1k
Rqb7 qbs7 qb7 1k
Vq8 qs8 0 PWL(0 0 54.5u 0 54.52u {vdd} 90.5u {vdd} 90.52u 0)
Vqb8 qbs8 0 PWL(0 {vdd} 54.5u {vdd} 54.52u 0 90.5u 0 90.52u {vdd})
Rq8 qs8 q8 1k
Rqb8 qbs8 qb8 1k
Vq9 qs9 0 PWL(0 0 58.5u 0 58.52u {vdd} 86.5u {vdd} 86.52u 0)
Vqb9 qbs9 0 PWL(0 {vdd} 58.5u {vdd} 58.52u 0 86.5u 0 86.52u {vdd})
Rq9 qs9 q9 1k
Rqb9 qbs9 qb9 1k
Vq10 qs10 0 PWL(0 0 62.5u 0 62.52u {vdd} 86.5u {vdd} 86.52u 0)
Vqb10 qbs10 0 PWL(0 {vdd} 62.5u {vdd} 62.52u 0 86.5u 0 86.52u {vdd})
Rq10 qs10 q10 1k
Rqb10 qbs10 qb10 1k
Vq11 qs11 0 PWL(0 0 66.5u 0 66.52u {vdd} 86.5u {vdd} 86.52u 0)
Vqb11 qbs11 0 PWL(0 {vdd} 66.5u {vdd} 66.52u 0 86.5u 0 86.52u {vdd})
Rq11 qs11 q11 1k
Rqb11 qbs11 qb11 1k
Vq12 qs12 0 PWL(0 0 70.5u 0 70.52u {vdd} 86.5u {vdd} 86.52u 0)
Vqb12 qbs12 0 PWL(0 {vdd} 70.5u {vdd} 70.52u 0 86.5u 0 86.52u {vdd})
Rq12 qs12 q12 1k
Rqb12 qbs12 qb12 1k
Vq13 qs13 0 PWL(0 0 74.5u 0 74.52u {vdd} 86.5u {vdd} 86.52u 0)
Vqb13 qbs13 0 PWL(0 {vdd} 74.5u {vdd} 74.52u 0 86.5u 0 86.52u {vdd})
Rq13 qs13 q13 1k
Rqb13 qbs13 qb13 1k
Vq14 qs14 0 PWL(0 0 78.5u 0 78.52u {vdd} 86.5u {vdd} 86.52u 0)
Vqb14 qbs14 0 PWL(0 {vdd} 78.5u {vdd} 78.52u 0 86.5u 0 86.52u {vdd})
Rq14 qs14 q14 1k
Rqb14 qbs14 qb14 1k
Vq15 qs15 0 PWL(0 0 82.5u 0 82.52u {vdd} 86.5u {vdd} 86.52u 0)
Vqb15 qbs15 0 PWL(0 {vdd} 82.5u {vdd} 82.52u 0 86.5u 0 86.52u {vdd})
Rq15 qs15 q15 1k
Rqb15 qbs15 qb15 1k
Vq16 qs16 0 PWL(0 0 22.5u 0 22.52u {vdd} 86.5u {vdd} 86.52u 0 90.5u 0 90.52u {vdd})
Vqb16 qbs16 0 PWL(0 {vdd} 22.5u {vdd} 22.52u 0 86.5u 0 86.52u {vdd} 90.5u {vdd} 90.52u 0)
Rq16 qs16 q16 1k
Rqb16 qbs16 qb16 1k
Vq17 qs17 0 PWL(0 0 18.5u 0 18.52u {vdd} 86.5u {vdd} 86.52u 0 90.5u 0 90.52u {vdd})
Vqb17 qbs17 0 PWL(0 {vdd} 18.5u {vdd} 18.52u 0 86.5u 0 86.52u {vdd} 90.5u {vdd} 90.52u 0)
Rq17 qs17 q17 1k
Rqb17 qbs17 qb17 1k
Vq18 qs18 0 PWL(0 0 14.5u 0 14.52u {vdd} 86.5u {vdd} 86.52u 0 90.5u 0 90.52u {vdd})
Vqb18 qbs18 0 PWL(0 {vdd} 14.5u {vdd} 14.52u 0 86.5u 0 86.52u {vdd} 90.5u {vdd} 90.52u 0)
Rq18 qs18 q18 1k
Rqb18 qbs18 qb18 1k
Vq19 qs19 0 PWL(0 0 10.5u 0 10.52u {vdd} 86.5u {vdd} 86.52u 0 90.5u 0 90.52u {vdd})
Vqb19 qbs19 0 PWL(0 {vdd} 10.5u {vdd} 10.52u 0 86.5u 0 86.52u {vdd} 90.5u {vdd} 90.52u 0)
Rq19 qs19 q19 1k
Rqb19 qbs19 qb19 1k

XDUT vdd 0 iref vcm rng q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 qb16 qb17 qb18 qb19 iout dump duidac_an

* Start from the operating point, not from a supply ramp: power-up is the startup bench's case, and in the
* ramp at slow_cold ngspice stopped with "timestep too small" at three fixed moments (doc/failures.md, 49).
* The starting guess and gmin stepping are the loop bench's.
.nodeset v(xdut.xbias.r)=0.6 v(xdut.vbn)=0.3
.option noopiter
* reltol 1e-5 with the default vntol reads within 0.0001 LSB of reltol 1e-6 and vntol 1e-9, at a quarter of the cost
* chgtol 1e-12 C (default 1e-14): no latch here, codes come from static sources; the run takes 45 %
* less CPU and reads the same DNL and INL to 0.000001 LSB at tt
.option reltol=1e-5 method=gear klu chgtol=1e-12
* lin_ranges: 2 runs both ranges, 1 the low range alone (set by the including deck)
.csparam lin_ranges = {lin_ranges}
.control
set wr_singlescale
set wr_vecnames

* high range: operating point, then step through the states (skipped when lin_ranges is 1)
if lin_ranges > 1
  save v(k) i(vio) v(dump) v(vcm) v(xdut.vdrvh) v(xdut.xbias.vref)
  tran 0.5u 94.5u 0 1u
  linearize
  wrdata lin_high.dat v(k) i(vio) v(dump)
  * offsets at the end of the run (code 127): regulator (dump from vcm) and vdrvh buffer (from its reference)
  let last = length(time) - 1
  let dump_off_high_mv = 1000 * (v(dump)[last] - v(vcm)[last])
  let vdrvh_off_high_mv = 1000 * (v(xdut.vdrvh)[last] - v(xdut.xbias.vref)[last])
  print dump_off_high_mv vdrvh_off_high_mv
end

* low range
alter vrng dc=0
save v(k) i(vio) v(dump) v(vcm) v(xdut.vdrvh) v(xdut.xbias.vref)
tran 0.5u 94.5u 0 1u
linearize
wrdata lin_low.dat v(k) i(vio) v(dump)
let last = length(time) - 1
let dump_off_low_mv = 1000 * (v(dump)[last] - v(vcm)[last])
let vdrvh_off_low_mv = 1000 * (v(xdut.vdrvh)[last] - v(xdut.xbias.vref)[last])
print dump_off_low_mv vdrvh_off_low_mv
* CPU time of the analyses, for the README's table of bench times (tools/bench_times.py)
rusage time
shell sh $ROOT/tools/ngspice_cpu.sh
.endc
