* startup: power-up, late clock and reset of the whole DAC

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

* clock: case 1 one pulse, cases 2 and 3 two pulses at 1 MHz (1 ns edges); through 1 kOhm
* 1 ns edges, as a clock buffer gives them: 5 ns edges cost about 14 % more time points (doc/failures.md, 36)
Vck1 ck1 0 PULSE(0 {vdd} 13u 1n 1n 499n 1u 1)
Vck2 ck2 ck1 PULSE(0 {vdd} 163u 1n 1n 499n 1u 2)
Vck3 cks ck2 PULSE(0 {vdd} 333u 1n 1n 499n 1u 2)
Rck cks clk 1k
* rst_n: low until 2 us after each ramp, low again while the supply is off
Vrst rsts 0 PWL(0 0 12u 0 12.005u {vdd} 140u {vdd} 140.005u 0 162u 0 162.005u {vdd} 290u {vdd} 290.005u 0
+ 312u 0 312.005u {vdd} 420u {vdd} 420.005u 0 422u 0 422.005u {vdd})
Rrst rsts rst_n 1k

XLOG vdl 0 clk rst_n t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b3 b2 b1 b0 rngq logic_drive
XDUT vdd 0 iref vcm rngq clk rst_n t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b3 b2 b1 b0 iout duidac_core

* KLU saves CPU time (doc/benches.md). trtol stays at ngspice's value: with xtrtol=7 the run stopped 2 ns after
* rst_n fell at 420 us, at tt and at two fast, hot crossings (doc/failures.md, 53)
.option method=gear reltol=1e-4 klu
.control
set wr_singlescale
set wr_vecnames
save v(vsup) v(clk) i(vrl) v(xdut.dump) v(vcm) v(rst_n) i(vio) v(xdut.xan.vbn) v(xdut.xan.vdrvh)
tran 100n 435u 0 500n
wrdata startup.dat v(vsup) v(clk) i(vrl) v(xdut.dump) v(vcm) v(rst_n)
wrdata startup_nodes.dat i(vio) v(xdut.xan.vbn) v(xdut.xan.vdrvh)
* CPU time of the analyses, for the README's table of bench times (tools/bench_times.py)
rusage time
shell sh $ROOT/tools/ngspice_cpu.sh
.endc
.end
