* dac_array: unit-cell array

* One LSB unit: four sg13_lv_nmos W=2u L=10u in series (WL 80 um2 in all). Series stacking, not one
* 8u/10u device: at 15.6 nA a single 8u/10u device needs its gate below 0 V at ff, 85 C; the stack's
* W/L of 1/20 moves vbn up to 0.12 .. 0.32 V, where the bias can drive it. Area 80 um2 gives
* sigma(I)/I near 1% at the low range's small overdrive (architecture section 2, F6).
.subckt dac_unit d g s
XM1 d  g n1 s sg13_lv_nmos w=2u l=10u ng=1 ad=0.68p pd=4.68u as=0.68p ps=4.68u  $ top: drain at S; own diffusion, 0.34 um strips as drawn
XM2 n1 g n2 s sg13_lv_nmos w=2u l=10u ng=1 ad=0.68p pd=4.68u as=0.68p ps=4.68u  $ inner: own diffusion, 0.34 um strips as drawn
XM3 n2 g n3 s sg13_lv_nmos w=2u l=10u ng=1 ad=0.68p pd=4.68u as=0.68p ps=4.68u  $ inner: own diffusion, 0.34 um strips as drawn
XM4 n3 g s  s sg13_lv_nmos w=2u l=10u ng=1 ad=0.68p pd=4.68u as=0.68p ps=4.68u  $ bottom: source at vss; own diffusion, 0.34 um strips as drawn
.ends dac_unit

* A cell of 16 units: cascode W = 16 x 1 um, switches W = 16 x 0.5 um.
.subckt dac_cell16 iout idump vss vbn vbc swp swn
XU1 s vbn vss dac_unit
XU2 s vbn vss dac_unit
XU3 s vbn vss dac_unit
XU4 s vbn vss dac_unit
XU5 s vbn vss dac_unit
XU6 s vbn vss dac_unit
XU7 s vbn vss dac_unit
XU8 s vbn vss dac_unit
XU9 s vbn vss dac_unit
XU10 s vbn vss dac_unit
XU11 s vbn vss dac_unit
XU12 s vbn vss dac_unit
XU13 s vbn vss dac_unit
XU14 s vbn vss dac_unit
XU15 s vbn vss dac_unit
XU16 s vbn vss dac_unit
XMC x vbc s vss sg13_lv_nmos w=16u l=1u ng=4  $ cascode: 1 um/1 um per unit, same density in every cell; holds S against X
XMP iout swp x vss sg13_lv_nmos w=8u l=1u ng=4  $ switch to iout: 0.5/1 um per unit; L = 1 um keeps Vth near 0.3 V (F3)
XMN idump swn x vss sg13_lv_nmos w=8u l=1u ng=4  $ switch to dump: same as its pair
.ends dac_cell16

* A cell of 8 units: cascode W = 8 x 1 um, switches W = 8 x 0.5 um.
.subckt dac_cell8 iout idump vss vbn vbc swp swn
XU1 s vbn vss dac_unit
XU2 s vbn vss dac_unit
XU3 s vbn vss dac_unit
XU4 s vbn vss dac_unit
XU5 s vbn vss dac_unit
XU6 s vbn vss dac_unit
XU7 s vbn vss dac_unit
XU8 s vbn vss dac_unit
XMC x vbc s vss sg13_lv_nmos w=8u l=1u ng=2  $ cascode: 1 um/1 um per unit, same density in every cell; holds S against X
XMP iout swp x vss sg13_lv_nmos w=4u l=1u ng=2  $ switch to iout: 0.5/1 um per unit; L = 1 um keeps Vth near 0.3 V (F3)
XMN idump swn x vss sg13_lv_nmos w=4u l=1u ng=2  $ switch to dump: same as its pair
.ends dac_cell8

* A cell of 4 units: cascode W = 4 x 1 um, switches W = 4 x 0.5 um.
.subckt dac_cell4 iout idump vss vbn vbc swp swn
XU1 s vbn vss dac_unit
XU2 s vbn vss dac_unit
XU3 s vbn vss dac_unit
XU4 s vbn vss dac_unit
XMC x vbc s vss sg13_lv_nmos w=4u l=1u ng=1  $ cascode: 1 um/1 um per unit, same density in every cell; holds S against X
XMP iout swp x vss sg13_lv_nmos w=2u l=1u ng=1  $ switch to iout: 0.5/1 um per unit; L = 1 um keeps Vth near 0.3 V (F3)
XMN idump swn x vss sg13_lv_nmos w=2u l=1u ng=1  $ switch to dump: same as its pair
.ends dac_cell4

* A cell of 2 units: cascode W = 2 x 1 um, switches W = 2 x 0.5 um.
.subckt dac_cell2 iout idump vss vbn vbc swp swn
XU1 s vbn vss dac_unit
XU2 s vbn vss dac_unit
XMC x vbc s vss sg13_lv_nmos w=2u l=1u ng=1  $ cascode: 1 um/1 um per unit, same density in every cell; holds S against X
XMP iout swp x vss sg13_lv_nmos w=1u l=1u ng=1  $ switch to iout: 0.5/1 um per unit; L = 1 um keeps Vth near 0.3 V (F3)
XMN idump swn x vss sg13_lv_nmos w=1u l=1u ng=1  $ switch to dump: same as its pair
.ends dac_cell2

* A cell of 1 unit: cascode W = 1 x 1 um, switches W = 1 x 0.5 um.
.subckt dac_cell1 iout idump vss vbn vbc swp swn
XU1 s vbn vss dac_unit
XMC x vbc s vss sg13_lv_nmos w=1u l=1u ng=1  $ cascode: 1 um/1 um per unit, same density in every cell; holds S against X
XMP iout swp x vss sg13_lv_nmos w=0.5u l=1u ng=1  $ switch to iout: 0.5/1 um per unit; L = 1 um keeps Vth near 0.3 V (F3)
XMN idump swn x vss sg13_lv_nmos w=0.5u l=1u ng=1  $ switch to dump: same as its pair
.ends dac_cell1

.subckt dac_array iout idump vss vbn vbc swp1 swp2 swp3 swp4 swp5 swp6 swp7 swp8 swp9 swp10 swp11 swp12 swp13 swp14 swp15 swp16 swp17 swp18 swp19 swn1 swn2 swn3 swn4 swn5 swn6 swn7 swn8 swn9 swn10 swn11 swn12 swn13 swn14 swn15 swn16 swn17 swn18 swn19
XC1 iout idump vss vbn vbc swp1 swn1 dac_cell16  $ thermometer MSB cell 1
XC2 iout idump vss vbn vbc swp2 swn2 dac_cell16  $ thermometer MSB cell 2
XC3 iout idump vss vbn vbc swp3 swn3 dac_cell16  $ thermometer MSB cell 3
XC4 iout idump vss vbn vbc swp4 swn4 dac_cell16  $ thermometer MSB cell 4
XC5 iout idump vss vbn vbc swp5 swn5 dac_cell16  $ thermometer MSB cell 5
XC6 iout idump vss vbn vbc swp6 swn6 dac_cell16  $ thermometer MSB cell 6
XC7 iout idump vss vbn vbc swp7 swn7 dac_cell16  $ thermometer MSB cell 7
XC8 iout idump vss vbn vbc swp8 swn8 dac_cell16  $ thermometer MSB cell 8
XC9 iout idump vss vbn vbc swp9 swn9 dac_cell16  $ thermometer MSB cell 9
XC10 iout idump vss vbn vbc swp10 swn10 dac_cell16  $ thermometer MSB cell 10
XC11 iout idump vss vbn vbc swp11 swn11 dac_cell16  $ thermometer MSB cell 11
XC12 iout idump vss vbn vbc swp12 swn12 dac_cell16  $ thermometer MSB cell 12
XC13 iout idump vss vbn vbc swp13 swn13 dac_cell16  $ thermometer MSB cell 13
XC14 iout idump vss vbn vbc swp14 swn14 dac_cell16  $ thermometer MSB cell 14
XC15 iout idump vss vbn vbc swp15 swn15 dac_cell16  $ thermometer MSB cell 15
XC16 iout idump vss vbn vbc swp16 swn16 dac_cell8  $ binary cell b3: 8 units
XC17 iout idump vss vbn vbc swp17 swn17 dac_cell4  $ binary cell b2: 4 units
XC18 iout idump vss vbn vbc swp18 swn18 dac_cell2  $ binary cell b1: 2 units
XC19 iout idump vss vbn vbc swp19 swn19 dac_cell1  $ binary cell b0: 1 units
XSPARE vss vbn vss dac_unit  $ spare unit: loads the gate line as drawn, drain tied off
.ends dac_array
