* settle: major-carry settling, high range

.include ../spice/duidac_core.sp
.include cosim/logic_drive.inc
.model duidac_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/settle.vvp"]

Vsup vsup 0 {vdd}
Rsup vsup vdd 1  $ supply source impedance
Vlsup vdl 0 {vdd}  $ the logic's own supply
Vrsup vrsup 0 {vdd}  $ the reference's own supply (iref is the bench's)
Iref vrsup iref dc 1u  $ 1 uA into the iref pin
Rref vrsup iref 10g  $ its output impedance (a cascoded source)
Vvcm vcms 0 0.75
Rvcm vcms vcm 1k  $ TIA common-mode output impedance
Vio iom iout 0  $ pin current, positive into the pin (saved for hand runs)
Rtia rl iom 1k  $ TIA input: 1 kOhm and 5 pF held at 0.75 V
Vrl tia rl 0  $ load current in the 1 kOhm, positive towards the pin
Ctia iom 0 5p
Vtia tia 0 0.75

* clock: one pulse to register the range, then 4 pulses of 500 ns every 3 us from 80 us (1 ns edges),
* one one-pulse source each, in series (a single PULSE source with a 3 us period and a count of 4 stopped
* the run at slow_cold with "timestep too small" at its third pulse, 86 us); through 1 kOhm
* 1 ns edges, as a clock buffer gives them: 5 ns edges cost about 14 % more time points (doc/failures.md, 36)
Vck1 ck1 0 PULSE(0 {vdd} 2u 1n 1n 499n 1u 1)
Vck2 ck2 ck1 PULSE(0 {vdd} 80u 1n 1n 499n 1u 1)
Vck3 ck3 ck2 PULSE(0 {vdd} 83u 1n 1n 499n 1u 1)
Vck4 ck4 ck3 PULSE(0 {vdd} 86u 1n 1n 499n 1u 1)
Vck5 cks ck4 PULSE(0 {vdd} 89u 1n 1n 499n 1u 1)
Rck cks clk 1k
Vrst rsts 0 PWL(0 0 1.5u 0 1.505u {vdd})
Rrst rsts rst_n 1k

XLOG vdl 0 clk rst_n t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b3 b2 b1 b0 rngq logic_drive
XDUT vdd 0 iref vcm rngq clk rst_n t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b3 b2 b1 b0 iout duidac_core

* KLU and xtrtol=7 save CPU time (doc/benches.md); with ngspice's default trtol the extracted array stopped
* the settle bench with "timestep too small" at one crossing
.option method=gear reltol=1e-4 klu
.control
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(clk) i(vrl)
tran 100n 92u 0 500n
wrdata settle.dat v(clk) i(vrl)
* CPU time of the analyses, for the README's table of bench times (tools/bench_times.py)
rusage time
shell sh $ROOT/tools/ngspice_cpu.sh
.endc
.end
