* dac_latch: retiming latch

* Drive clk with edges of a few ns. With edges of 50 ns and slower, ngspice (gear, order 2) was seen to flip
* this flip-flop in one time step with no input moving; 0.1 ns steps or maxord=1 show it holding.
.subckt dac_latch vdd vss clk rst_n d q qb

* local clock chain: c1 = not clk, c2 = not c1, ... c5 = not c4. c1 may be slow (the clk pin may have
* slow edges); c2 to c5 are sharp, and only they gate the transmission gates. At the rising clk edge
* the slave input gate (on c2/c3) closes before the master input gate (on c4/c5) opens, one sharp
* inverter delay later, so nothing races from d to q at the rising edge, whenever d moves (the logic
* changes d just after that edge). At the falling edge the slave opens before the master closes: the
* flip-flop is briefly transparent there, which is harmless, since d is steady for 500 ns around it.
XMc1n c1 clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1      ; clock inverter 1, small: 1 MHz
XMc1p c1 clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1      ; 2x the NMOS width: balanced edges
XMc2n c2 c1  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1      ; 2: true phase, sharpened
XMc2p c2 c1  vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMc3n c3 c2  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1      ; 3: complement
XMc3p c3 c2  vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMc4n c4 c3  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1      ; 4: late true phase
XMc4p c4 c3  vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMc5n c5 c4  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1      ; 5: late complement
XMc5p c5 c4  vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* master: input gate open while clk is high (c4 = 1, c5 = 0), feedback gate open while clk is low
XMt1n d   c4  m1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1      ; input transmission gate, NMOS half
XMt1p d   c5  m1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1      ; input transmission gate, PMOS half
XMa1n m2  m1  ma vss sg13_lv_nmos w=0.3u l=0.13u ng=1      ; NAND(m1, rst_n), m1 input
XMa2n ma  rst_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; NAND, reset input (series stack)
XMa1p m2  m1  vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1     ; NAND pull-up, m1 input
XMa2p m2  rst_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1   ; NAND pull-up, reset: m2 = 1 in reset
XMfn  mf  m2  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1     ; feedback inverter, holds m1
XMfp  mf  m2  vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMt2n mf  c5  m1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1      ; feedback gate, open while clk is low
XMt2p mf  c4  m1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* slave: input gate open while clk is low (c3 = 1, c2 = 0), feedback gate open while clk is high
XMt3n m2  c3  s1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1      ; slave input gate, closes first
XMt3p m2  c2  s1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMsn  s2  s1  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1     ; s2 = not s1
XMsp  s2  s1  vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMb1n sf  s2  sb vss sg13_lv_nmos w=0.3u l=0.13u ng=1      ; NAND(s2, rst_n) closes the slave loop
XMb2n sb  rst_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMb1p sf  s2  vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMb2p sf  rst_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1   ; s1 = 1 in reset while clk is high
XMt4n sf  c2  s1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1      ; slave feedback gate, open while clk high
XMt4p sf  c3  s1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* outputs: one inverter each from s1 and s2; they drive the level stage inputs (about 6 fF + wire)
XMqn  q   s1  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1     ; q = not s1
XMqp  q   s1  vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1     ; 2x width: equal rise and fall
XMqbn qb  s2  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1     ; qb = not s2, the same size as q's
XMqbp qb  s2  vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* estimated wire loads: internal nets of a small cell, and the outputs routed to the level stage
XCw1 c1  vss cparasitic c=0.3f
XCw2 c2  vss cparasitic c=0.5f
XCw9 c3  vss cparasitic c=0.3f
XCw10 c4 vss cparasitic c=0.5f
XCw11 c5 vss cparasitic c=0.5f
XCw3 m1  vss cparasitic c=0.3f
XCw4 m2  vss cparasitic c=0.3f
XCw5 s1  vss cparasitic c=0.3f
XCw6 s2  vss cparasitic c=0.3f
XCw7 q   vss cparasitic c=2f
XCw8 qb  vss cparasitic c=2f
.ends dac_latch
