* whole_dac: the whole DAC with its logic, for the benches that run in two halves

* the corner's models and the leaf cells, from sign-off
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include ../spice/duidac_core.sp
.include cosim/logic_drive.inc

* supplies and reference
Vsup vsup 0 {vdd}
Rsup vsup vdd 1  $ supply source impedance
Vlsup vdl 0 {vdd}  $ the logic's own supply
Vrsup vrsup 0 {vdd}  $ the reference's own supply (iref is the bench's)
Iref vrsup iref dc 1u  $ 1 uA into the iref pin
Rref vrsup iref 10g  $ its output impedance (a cascoded source)

* TIA: common mode through 1 kOhm, input 1 kOhm and 5 pF held at 0.75 V
Vvcm vcms 0 0.75
Rvcm vcms vcm 1k
Vio iom iout 0  $ output (sink) current, positive into the pin
Rtia iom tia 1k
Ctia iom 0 5p
Vtia tia 0 0.75

* clock through 1 kOhm; rst_n low until 1.5 us
Rck cks clk 1k
Vrst rsts 0 PWL(0 0 1.5u 0 1.505u {vdd})
Rrst rsts rst_n 1k

XLOG vdl 0 clk rst_n t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b3 b2 b1 b0 rngq logic_drive
XDUT vdd 0 iref vcm rngq clk rst_n t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b3 b2 b1 b0 iout duidac_core

* KLU: the default solver spent most of a fast_hot run factoring the matrix. The time-step tolerances stay
* at ngspice's values: looser ones stop these runs at clock edges (doc/failures.md, 25 and 26).
.option method=gear klu
