* startup: start-up of duidac from a 10 us supply ramp, reference present, logic in reset; whole DAC with its logic
*
* duidac_core with its logic in co-simulation, as the top bench (benches/whole_dac.inc). Output into the TIA's
* 1 kOhm and 5 pF held at 0.75 V, vcm = 0.75 V through 1 kOhm; iref (1 uA) from its own supply, present
* throughout. Three power cycles in one transient, 150 us apart; in each, the supply (and the logic's own
* supply, the same rail) ramps from 0 to vdd in 10 us, rst_n is held low until 2 us after the ramp, and
* 116 us after the ramp the supply ramps down in 10 us and stays off for 14 us; rst_n falls while the
* supply is off (asserting rst_n with code 255 latched and the supply up stopped ngspice with "timestep
* too small" at tt in this bench's first run, so the deck does not do it). The transient starts at 0 V,
* so the first cycle starts from the powered-down operating point; after each power-down the gate line
* vbn and vdrvh were back under 1 mV (tt) before the next ramp (nbias stays up: iref feeds it).
*   case 1 (0 us):   one clock pulse 3 us after the ramp: entry 0, high range, code 0;
*   case 2 (150 us): two pulses 3 and 4 us after the ramp: entry 1, high range, code 255;
*   case 3 (300 us): two pulses 23 and 24 us after the ramp (the clock starts 20 us late): code 255.
* The range is low from reset until the first clock edge (F1), and the analog latches hold every cell on
* the dump side from power-up until the first falling edge (F10).
* The output is read as the current in the 1 kOhm load (Vrl in series), as in benches/settle.sp. The dump
* node is a port of duidac_an, so it is probed as xdut.dump.
* tools/startup.py finds each case from the supply waveform: from the end of its ramp, the time after which
* the output stays within 0.5 LSB of its value 20 ns before the supply ramps down and |dump - vcm| stays
* under 10 mV; t_ready_us is the worst case. It also prints the largest output current between the end of
* each ramp and that case's first falling clock edge (code 0 in reset: F10). startup_nodes.dat keeps the
* pin current, vbn and vdrvh for inspection by hand (the power-down state); no tool reads it.
* trtol stays at ngspice's value for a circuit with XSPICE devices (1): xtrtol=7 stopped the settle bench
* with "timestep too small" at a falling clock edge (ss, 1.08 V, 85 C), and xtrtol=3 stopped the top
* bench the same way at slow_cold (doc/failures.md).
* klu: with ngspice's default sparse solver a fast_hot run of the settle bench spent 141 of its 246 CPU
* seconds factoring the matrix (23 ms an iteration against 1.2 ms at tt); KLU took 3 s for the same run,
* with the same figures.

.include ../spice/duidac_core.sp
.include cosim/logic_drive.inc
.model duidac_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/startup.vvp"]

* supply: three power cycles (10 us ramps); the logic's own supply follows the same rail
Vsup vsup 0 PWL(0 0 10u {vdd} 126u {vdd} 136u 0 150u 0 160u {vdd} 276u {vdd} 286u 0 300u 0 310u {vdd})
Rsup vsup vdd 1  $ supply source impedance
Vlsup vdl 0 PWL(0 0 10u {vdd} 126u {vdd} 136u 0 150u 0 160u {vdd} 276u {vdd} 286u 0 300u 0 310u {vdd})
Vrsup vrsup 0 {vdd}  $ the reference's own supply (iref is the bench's), on throughout
Iref vrsup iref dc 1u  $ 1 uA into the iref pin
Rref vrsup iref 10g  $ its output impedance (a cascoded source)
Vvcm vcms 0 0.75
Rvcm vcms vcm 1k  $ TIA common-mode output impedance
Vio iom iout 0  $ pin current, positive into the pin
Rtia rl iom 1k  $ TIA input: 1 kOhm and 5 pF held at 0.75 V
Vrl tia rl 0  $ load current in the 1 kOhm, positive towards the pin
Ctia iom 0 5p
Vtia tia 0 0.75

* clock: case 1 one pulse, cases 2 and 3 two pulses at 1 MHz (5 ns edges); through 1 kOhm
Vck1 ck1 0 PULSE(0 {vdd} 13u 5n 5n 495n 1u 1)
Vck2 ck2 ck1 PULSE(0 {vdd} 163u 5n 5n 495n 1u 2)
Vck3 cks ck2 PULSE(0 {vdd} 333u 5n 5n 495n 1u 2)
Rck cks clk 1k
* rst_n: low until 2 us after each ramp, low again while the supply is off
Vrst rsts 0 PWL(0 0 12u 0 12.005u {vdd} 140u {vdd} 140.005u 0 162u 0 162.005u {vdd} 290u {vdd} 290.005u 0
+ 312u 0 312.005u {vdd})
Rrst rsts rst_n 1k

XLOG vdl 0 clk rst_n t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b3 b2 b1 b0 rngq logic_drive
XDUT vdd 0 iref vcm rngq clk rst_n t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b3 b2 b1 b0 iout duidac_core

* chgtol 1e-13 C: a third fewer time points at the clock edges, codes unchanged (see whole_dac.inc)
.option method=gear reltol=1e-4 klu chgtol=1e-13
.control
set wr_singlescale
set wr_vecnames
save v(vsup) v(clk) i(vrl) v(xdut.dump) v(vcm) i(vio) v(xdut.xan.vbn) v(xdut.xan.vdrvh)
tran 100n 425u 0 500n
wrdata startup.dat v(vsup) v(clk) i(vrl) v(xdut.dump) v(vcm)
wrdata startup_nodes.dat i(vio) v(xdut.xan.vbn) v(xdut.xan.vdrvh)
* CPU time of the analyses, for the README's table of bench times (tools/bench_times.py)
rusage time
.endc
.end
