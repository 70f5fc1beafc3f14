* top, high-range half: the whole DAC with its logic

.include whole_dac.inc
* codes (cosim/top_high.hex): the range change from reset, held through the wait (F1), then 35 codes
.model duidac_cosim d_cosim simulation="ivlng" sim_args=["top_high.vvp"]

* clock: one pulse, then 35 at 1 MHz (1 ns edges)
* 1 ns edges, as a clock buffer gives them: 5 ns edges cost about 14 % more time points (doc/failures.md, 36)
Vck1 ck1 0 PULSE(0 {vdd} 2u 1n 1n 499n 1u 1)
Vck2 cks ck1 PULSE(0 {vdd} 80u 1n 1n 499n 1u 35)

* trtol stays at ngspice's value for XSPICE circuits: with xtrtol=7 the top bench stopped with "timestep
* too small" at a rising clock edge at four of the six corner crossings (doc/failures.md, 45)
.control
set wr_singlescale
set wr_vecnames
save v(clk) i(vio)
tran 100n 116u 0 500n
wrdata top_high.dat v(clk) i(vio)
* CPU time of the analyses, for the README's table of bench times (tools/bench_times.py)
rusage time
.endc
.end
