* supply_full: supply current over all 256 codes

.include ../spice/duidac_core.sp
.include cosim/logic_drive.inc
.model duidac_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/supply_full.vvp"]

Vsup vsup 0 {vdd}
Rsup vsup vdd 1  $ supply source impedance
Vlsup vdl 0 {vdd}  $ the logic's own supply
Vrsup vrsup 0 {vdd}  $ the reference's own supply (iref is the bench's)
Iref vrsup iref dc 1u  $ 1 uA into the iref pin
Rref vrsup iref 10g  $ its output impedance (a cascoded source)
Vvcm vcms 0 0.75
Rvcm vcms vcm 1k  $ TIA common-mode output impedance
Vio iom iout 0  $ output (sink) current, positive into the pin
Rtia iom tia 1k  $ TIA input: 1 kOhm and 5 pF held at 0.75 V
Ctia iom 0 5p
Vtia tia 0 0.75

* clock: one pulse to register the range, then 256 pulses at 1 MHz from 80 us (5 ns edges); through 1 kOhm
Vck1 ck1 0 PULSE(0 {vdd} 2u 5n 5n 495n 1u 1)
Vck2 cks ck1 PULSE(0 {vdd} 80u 5n 5n 495n 1u 256)
Rck cks clk 1k
Vrst rsts 0 PWL(0 0 1.5u 0 1.505u {vdd})
Rrst rsts rst_n 1k

XLOG vdl 0 clk rst_n t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b3 b2 b1 b0 rngq logic_drive
XDUT vdd 0 iref vcm rngq clk rst_n t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b3 b2 b1 b0 iout duidac_core

.option method=gear reltol=1e-4 klu
.control
set wr_singlescale
set wr_vecnames
save v(clk) i(vsup) i(v.xdut.xan.vdmp)
tran 100n 337u 0 500n
let idd = -i(vsup)
let idump = i(v.xdut.xan.vdmp)
wrdata supply.dat v(clk) idd idump
* CPU time of the analyses, for the README's table of bench times (tools/bench_times.py)
rusage time
shell sh $ROOT/tools/ngspice_cpu.sh
.endc
.end
