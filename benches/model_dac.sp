* model dac: the whole DAC with its logic at code 255 in each range

.include whole_dac.inc
* codes (cosim/model_dac.hex): code 255 in the low range, then in the high range to the end
.model duidac_cosim d_cosim simulation="ivlng" sim_args=["model_dac.vvp"]

* clock: a pulse at 2 us takes code 255 in the low range, one at 25 us the high range (1 ns edges)
Vck1 ck1 0 PULSE(0 {vdd} 2u 1n 1n 499n 1u 1)
Vck2 cks ck1 PULSE(0 {vdd} 25u 1n 1n 499n 1u 1)

* The high range is read 105 us after its change, near 8 time constants of the gate line's settling.
.control
set wr_singlescale
set wr_vecnames
save v(clk) i(vio)
tran 100n 130u 0 500n
wrdata model_dac.dat v(clk) i(vio)
* CPU time of the analyses, for the README's table of bench times (tools/bench_times.py)
rusage time
shell sh $ROOT/tools/ngspice_cpu.sh
.endc
.end
