* top, high-range half: the whole duidac with its logic acting (d_cosim, Icarus)
*
* Run by benches/top.sh beside top_low.sp, in the sign-off run's folder. Codes (cosim/top_high.hex):
* entry 0 (high range, code 255) is registered at 2 us and the clock stops until 80 us, so the bias
* settles from the reset state (low range) to the high range (F1); entries 1 to 35 (every bit alone and
* every MSB boundary) follow at 1 MHz.
* KLU (in top_rig.inc): the default solver spent most of a fast_hot run factoring the matrix.
* trtol stays at ngspice's value for a circuit with XSPICE devices (1): with xtrtol=3, 5 or 7 this deck
* stopped at slow_cold with "timestep too small" at a falling clock edge (doc/failures.md).

.include top_rig.inc
.model duidac_cosim d_cosim simulation="ivlng" sim_args=["top_high.vvp"]

* clock: one pulse, then 35 at 1 MHz (5 ns edges)
Vck1 ck1 0 PULSE(0 {vdd} 2u 5n 5n 495n 1u 1)
Vck2 cks ck1 PULSE(0 {vdd} 80u 5n 5n 495n 1u 35)

.control
set wr_singlescale
set wr_vecnames
save v(clk) i(vio)
tran 100n 116u 0 500n
wrdata top_high.dat v(clk) i(vio)
.endc
.end
