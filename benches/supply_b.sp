* supply, second half: supply current less the steered current, high range

.include whole_dac.inc
* codes (cosim/supply_b.hex): one held through the range wait, then 18 at 1 MHz
.model duidac_cosim d_cosim simulation="ivlng" sim_args=["supply_b.vvp"]

* clock: one pulse, then 18 at 1 MHz (1 ns edges)
* 1 ns edges, as a clock buffer gives them: 5 ns edges cost about 14 % more time points (doc/failures.md, 36)
Vck1 ck1 0 PULSE(0 {vdd} 2u 1n 1n 499n 1u 1)
Vck2 cks ck1 PULSE(0 {vdd} 80u 1n 1n 499n 1u 18)

* the IP's supply through Vsup, the array's dump current through VDMP in duidac_an (F11); xtrtol as in
* top_high.sp
.control
set wr_singlescale
set wr_vecnames
save v(clk) i(vsup) i(v.xdut.xan.vdmp)
set xtrtol=7
tran 100n 99u 0 200n
let idd = -i(vsup)
let idump = i(v.xdut.xan.vdmp)
wrdata supply_b.dat v(clk) idd idump
* CPU time of the analyses, for the README's table of bench times (tools/bench_times.py)
rusage time
shell sh $ROOT/tools/ngspice_cpu.sh
.endc
.end
