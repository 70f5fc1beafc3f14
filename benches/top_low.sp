* top, low-range half: the whole duidac with its logic acting (d_cosim, Icarus)
*
* Run by benches/top.sh beside top_high.sp, in the sign-off run's folder. Codes (cosim/top_low.hex):
* entry 0 (high range, code 255) is registered at 2 us and the clock stops until 80 us (F1); entry 1
* (high range, code 0) gives that range's other end point; entry 2 (low range, code 255) changes the
* range at 81 us and the clock stops again for 101 us (F1); entries 3 to 37 (every bit alone and every
* MSB boundary) follow at 1 MHz.
* KLU and trtol as in top_high.sp.

.include top_rig.inc
.model duidac_cosim d_cosim simulation="ivlng" sim_args=["top_low.vvp"]

* clock: one pulse, two at 1 MHz, then 35 at 1 MHz after the range wait (5 ns edges)
Vck1 ck1 0 PULSE(0 {vdd} 2u 5n 5n 495n 1u 1)
Vck2 ck2 ck1 PULSE(0 {vdd} 80u 5n 5n 495n 1u 2)
Vck3 cks ck2 PULSE(0 {vdd} 182u 5n 5n 495n 1u 35)

.control
set wr_singlescale
set wr_vecnames
save v(clk) i(vio)
tran 100n 218u 0 500n
wrdata top_low.dat v(clk) i(vio)
.endc
.end
