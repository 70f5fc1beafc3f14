* logic_drive: the logic in co-simulation

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt logic_drive vdd vss clk rst_n t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ b3 b2 b1 b0 rngq

* inputs: one kit buffer each, as the first cell of the logic that clk and rst_n enter
xin_clk  clk_b  clk   vdd vss sg13g2_buf_1
xin_rst  rst_b  rst_n vdd vss sg13g2_buf_1
ain [clk_b rst_b] [dclk drst_n] ld_adc
.model ld_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}

* the logic: d_cosim model "duidac_cosim" comes from the including bench
alogic [dclk drst_n]
+ [dt15 dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1 db3 db2 db1 db0 drngq]
+ duidac_cosim

* outputs: bridges with 2 ns ramps into the kit's output buffers
aout [dt15 dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1 db3 db2 db1 db0 drngq]
+ [at15 at14 at13 at12 at11 at10 at9 at8 at7 at6 at5 at4 at3 at2 at1 ab3 ab2 ab1 ab0 arngq]
+ ld_dac
.model ld_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=2n t_fall=2n

xo1  t1   at1  vdd vss sg13g2_buf_1
xo2  t2   at2  vdd vss sg13g2_buf_1
xo3  t3   at3  vdd vss sg13g2_buf_1
xo4  t4   at4  vdd vss sg13g2_buf_1
xo5  t5   at5  vdd vss sg13g2_buf_1
xo6  t6   at6  vdd vss sg13g2_buf_1
xo7  t7   at7  vdd vss sg13g2_buf_1
xo8  t8   at8  vdd vss sg13g2_buf_1
xo9  t9   at9  vdd vss sg13g2_buf_1
xo10 t10  at10 vdd vss sg13g2_buf_1
xo11 t11  at11 vdd vss sg13g2_buf_1
xo12 t12  at12 vdd vss sg13g2_buf_1
xo13 t13  at13 vdd vss sg13g2_buf_1
xo14 t14  at14 vdd vss sg13g2_buf_1
xo15 t15  at15 vdd vss sg13g2_buf_1
xo16 b3   ab3  vdd vss sg13g2_buf_1
xo17 b2   ab2  vdd vss sg13g2_buf_1
xo18 b1   ab1  vdd vss sg13g2_buf_1
xo19 b0   ab0  vdd vss sg13g2_buf_1
xo20 rngq arngq vdd vss sg13g2_buf_1

* estimated route from the logic to the analog latches (and to the bias for rngq), 20 fF each
XCw1  t1   vss cparasitic c=20f
XCw2  t2   vss cparasitic c=20f
XCw3  t3   vss cparasitic c=20f
XCw4  t4   vss cparasitic c=20f
XCw5  t5   vss cparasitic c=20f
XCw6  t6   vss cparasitic c=20f
XCw7  t7   vss cparasitic c=20f
XCw8  t8   vss cparasitic c=20f
XCw9  t9   vss cparasitic c=20f
XCw10 t10  vss cparasitic c=20f
XCw11 t11  vss cparasitic c=20f
XCw12 t12  vss cparasitic c=20f
XCw13 t13  vss cparasitic c=20f
XCw14 t14  vss cparasitic c=20f
XCw15 t15  vss cparasitic c=20f
XCw16 b3   vss cparasitic c=20f
XCw17 b2   vss cparasitic c=20f
XCw18 b1   vss cparasitic c=20f
XCw19 b0   vss cparasitic c=20f
XCw20 rngq vss cparasitic c=20f
.ends logic_drive
