* duidac_core: analog top

.subckt duidac_an vdd vss iref vcm rng q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 qb16 qb17 qb18 qb19 iout dump
XBIAS vdd vss iref rng vbn vbc vdrvh nbias dac_bias
XARR iout dumpa vss vbn vbc swp1 swp2 swp3 swp4 swp5 swp6 swp7 swp8 swp9 swp10 swp11 swp12 swp13 swp14 swp15 swp16 swp17 swp18 swp19 swn1 swn2 swn3 swn4 swn5 swn6 swn7 swn8 swn9 swn10 swn11 swn12 swn13 swn14 swn15 swn16 swn17 swn18 swn19 dac_array
XREG vdd vss vcm dump nbias dac_reg
VDMP dump dumpa 0  $ ammeter: the array's dump current, read by the supply bench (F11); a wire in the IP
XL1 vdrvh vss q1 qb1 swp1 swn1 dac_lvl
XL2 vdrvh vss q2 qb2 swp2 swn2 dac_lvl
XL3 vdrvh vss q3 qb3 swp3 swn3 dac_lvl
XL4 vdrvh vss q4 qb4 swp4 swn4 dac_lvl
XL5 vdrvh vss q5 qb5 swp5 swn5 dac_lvl
XL6 vdrvh vss q6 qb6 swp6 swn6 dac_lvl
XL7 vdrvh vss q7 qb7 swp7 swn7 dac_lvl
XL8 vdrvh vss q8 qb8 swp8 swn8 dac_lvl
XL9 vdrvh vss q9 qb9 swp9 swn9 dac_lvl
XL10 vdrvh vss q10 qb10 swp10 swn10 dac_lvl
XL11 vdrvh vss q11 qb11 swp11 swn11 dac_lvl
XL12 vdrvh vss q12 qb12 swp12 swn12 dac_lvl
XL13 vdrvh vss q13 qb13 swp13 swn13 dac_lvl
XL14 vdrvh vss q14 qb14 swp14 swn14 dac_lvl
XL15 vdrvh vss q15 qb15 swp15 swn15 dac_lvl
XL16 vdrvh vss q16 qb16 swp16 swn16 dac_lvl
XL17 vdrvh vss q17 qb17 swp17 swn17 dac_lvl
XL18 vdrvh vss q18 qb18 swp18 swn18 dac_lvl
XL19 vdrvh vss q19 qb19 swp19 swn19 dac_lvl
XCWH vdrvh vss cparasitic c=100f  $ wire: vdrvh from the bias to the 19 level stages along the array
XCWB vbn vss cparasitic c=20f  $ wire: gate line from the bias to the array edge
XCWC vbc vss cparasitic c=20f  $ wire: cascode bias to the array edge
XCWD dump vss cparasitic c=30f  $ wire: dump bus from the array to the regulator
XCWN nbias vss cparasitic c=20f  $ wire: nbias from the bias to the regulator
.ends duidac_an

.subckt duidac_core vdd vss iref vcm rng clk rst_n t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b3 b2 b1 b0 iout
XAN vdd vss iref vcm rng q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 qb16 qb17 qb18 qb19 iout dump duidac_an
XF1 vdd vss clk rst_n t1 q1 qb1 dac_latch  $ cell 1
XF2 vdd vss clk rst_n t2 q2 qb2 dac_latch  $ cell 2
XF3 vdd vss clk rst_n t3 q3 qb3 dac_latch  $ cell 3
XF4 vdd vss clk rst_n t4 q4 qb4 dac_latch  $ cell 4
XF5 vdd vss clk rst_n t5 q5 qb5 dac_latch  $ cell 5
XF6 vdd vss clk rst_n t6 q6 qb6 dac_latch  $ cell 6
XF7 vdd vss clk rst_n t7 q7 qb7 dac_latch  $ cell 7
XF8 vdd vss clk rst_n t8 q8 qb8 dac_latch  $ cell 8
XF9 vdd vss clk rst_n t9 q9 qb9 dac_latch  $ cell 9
XF10 vdd vss clk rst_n t10 q10 qb10 dac_latch  $ cell 10
XF11 vdd vss clk rst_n t11 q11 qb11 dac_latch  $ cell 11
XF12 vdd vss clk rst_n t12 q12 qb12 dac_latch  $ cell 12
XF13 vdd vss clk rst_n t13 q13 qb13 dac_latch  $ cell 13
XF14 vdd vss clk rst_n t14 q14 qb14 dac_latch  $ cell 14
XF15 vdd vss clk rst_n t15 q15 qb15 dac_latch  $ cell 15
XF16 vdd vss clk rst_n b3 q16 qb16 dac_latch  $ cell 16
XF17 vdd vss clk rst_n b2 q17 qb17 dac_latch  $ cell 17
XF18 vdd vss clk rst_n b1 q18 qb18 dac_latch  $ cell 18
XF19 vdd vss clk rst_n b0 q19 qb19 dac_latch  $ cell 19
XCWK clk vss cparasitic c=150f  $ wire: clock along the 19 latches
XCWR rst_n vss cparasitic c=150f  $ wire: reset along the 19 latches
.ends duidac_core
