* top, low-range half: the whole DAC with its logic

.include whole_dac.inc
* codes (cosim/top_low.hex): the range change from reset, code 0 in the high range, the change to the
* low range held through a 101 us wait (F1), then 35 codes
.model duidac_cosim d_cosim simulation="ivlng" sim_args=["top_low.vvp"]

* clock: one pulse, two at 1 MHz, then 35 at 1 MHz after the range wait (1 ns edges)
* 1 ns edges, as a clock buffer gives them: 5 ns edges cost about 14 % more time points (doc/failures.md, 36)
Vck1 ck1 0 PULSE(0 {vdd} 2u 1n 1n 499n 1u 1)
Vck2 ck2 ck1 PULSE(0 {vdd} 80u 1n 1n 499n 1u 2)
Vck3 cks ck2 PULSE(0 {vdd} 182u 1n 1n 499n 1u 35)

* xtrtol as in top_high.sp
.control
set wr_singlescale
set wr_vecnames
save v(clk) i(vio)
set xtrtol=7
tran 100n 218u 0 200n
wrdata top_low.dat v(clk) i(vio)
* CPU time of the analyses, for the README's table of bench times (tools/bench_times.py)
rusage time
shell sh $ROOT/tools/ngspice_cpu.sh
.endc
.end
