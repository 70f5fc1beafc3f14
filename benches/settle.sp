* settle: major-carry settling of duidac (127 -> 128 and back), high range, whole DAC with its logic
*
* duidac_core with its logic in co-simulation, as the top bench (benches/whole_dac.inc). Clock pulses of 500 ns
* with 1 ns edges through 1 kOhm; rst_n low until 1.5 us. Output into the TIA's 1 kOhm and 5 pF held at
* 0.75 V, vcm = 0.75 V through 1 kOhm. Codes (benches/cosim/settle.hex, one entry a rising edge after reset):
*   entry 0     high range, code 127: registered at 2 us; the clock then stops until 80 us, so the bias
*               settles from the reset state (low range) to the high range (F1);
*   entries 1-2 128, 127: one clock pulse every 3 us from 80 us, so the two major-carry steps (up and
*               back) are taken by the analog latches at the falling edges at 80.5 and 83.5 us, and each
*               code holds 3 us with the clock stopped between pulses (a continuous 1 MHz clock would
*               triple the run's cost; in the 1 kOhm load current the clock edges that change no code
*               show under 0.02 LSB);
*   entries 3-4 codes 255 and 0 (86.5 and 89.5 us), for the end-point LSB = (I255 - I0) / 255.
* Each clock pulse costs about 150 time points (CPU time is in the report of each run); a second pair of
* major-carry steps was dropped for that reason (it read the same to 0.1 ns at tt).
* The output is read as the current in the 1 kOhm load (Vrl in series: the load voltage over 1 kOhm), the
* classic settling of a DAC into its load; the pin current (Vio) carries sub-ns clock feedthrough of about
* one LSB at every clock edge that the 5 pF takes before it reaches the 1 kOhm.
* tools/settling.py takes, for each major-carry step, the time from the switching (falling) clock edge at
* the clk pin's mid-swing until the load current stays within 0.5 LSB of its value 20 ns before the
* code next changes, and prints the worst as t_settle_us.
* xtrtol=7 raises trtol from the 1 that ngspice sets for a circuit with XSPICE devices, for 59 % of the
* time points: with it this deck ran through at the three corners and the six crossings with the same
* figures, and without it the extracted array stopped it at ss, 1.08 V, -20 C, bcs (doc/failures.md, 45).
* klu: with ngspice's default sparse solver a fast_hot run of the settle bench spent 141 of its 246 CPU
* seconds factoring the matrix (23 ms an iteration against 1.2 ms at tt); KLU took 3 s for the same run,
* with the same figures.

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
.endc
.end
