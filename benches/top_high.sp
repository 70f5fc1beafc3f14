* top, high-range half: the whole DAC with its logic

.include whole_dac.inc
* codes (cosim/top_high.hex): the range change from reset, held through the wait (F1), then 35 codes
.model duidac_cosim d_cosim simulation="ivlng" sim_args=["top_high.vvp"]

* clock: one pulse, then 35 at 1 MHz (1 ns edges)
* 1 ns edges, as a clock buffer gives them: 5 ns edges cost about 14 % more time points (doc/failures.md, 36)
Vck1 ck1 0 PULSE(0 {vdd} 2u 1n 1n 499n 1u 1)
Vck2 cks ck1 PULSE(0 {vdd} 80u 1n 1n 499n 1u 35)

* xtrtol=7 with steps of at most 200 ns takes 55 % of the time points of ngspice's own trtol for XSPICE
* circuits; with 500 ns steps it stopped at slow_cold (design review R4). benches/halves.sh reruns a half
* that stops with "timestep too small" at ngspice's own trtol (doc/failures.md, 54 and 55).
.control
set wr_singlescale
set wr_vecnames
save v(clk) i(vio)
set xtrtol=7
tran 100n 116u 0 200n
wrdata top_high.dat v(clk) i(vio)
* CPU time of the analyses, for the README's table of bench times (tools/bench_times.py)
rusage time
shell sh $ROOT/tools/ngspice_cpu.sh
.endc
.end
