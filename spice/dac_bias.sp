* dac_bias: bias and range select

.subckt dac_bias vdd vss iref rng vbn vbc vdrvh nbias
* junctions of the series stacks: end diffusion W x 0.34u, shared inner diffusion W x 0.38u split in two
.param ae=0.68p pe=4.68u ai=0.38p pint=0.38u

*** reference input and nbias
XMic1 iref iref nb0 vss sg13_lv_nmos w=1u l=1u   ; input cascode diode 1 of 2 (1u/1u at 0.5 uA): bias of the sink cascodes
XMic2 iref iref nb0 vss sg13_lv_nmos w=1u l=1u   ; input cascode diode 2 of 2
XMi1 nb0 nb0 vss vss sg13_lv_nmos w=1u l=4u      ; input diode, nbias unit (1u/4u at 0.5 uA), 1 of 2
XMi2 nb0 nb0 vss vss sg13_lv_nmos w=1u l=4u      ; input diode 2 of 2: each unit carries iref/2
XRnb nb0 nbias vss rppd w=0.5u l=20u             ; 10 kOhm: keeps the regulator's kicks on nbias off the internal copies
XCwn nbias vss cparasitic c=50f                  ; wire to the regulator

*** fixed PMOS mirror: 1 uA for the rppd chain
XMnf pf nb0 vss vss sg13_lv_nmos w=1u l=4u       ; nbias copy: 0.5 uA
XMpf0 pf pf vdd vdd sg13_lv_pmos w=2u l=10u      ; diode, long: Vsd error small against the outputs
XMpf1 xr pf vdd vdd sg13_lv_pmos w=2u l=10u      ; output 1 of 2 (0.5 uA each)
XMpf2 xr pf vdd vdd sg13_lv_pmos w=2u l=10u      ; output 2 of 2
* chain: xr = 1.07 uA x 371 kOhm = 0.40 V (X of the cells), sb = 1.07 uA x 158 kOhm = 0.17 V (S of the cells)
XRx1 xr xr1 vss rppd w=0.5u l=82u                ; 42.6 kOhm a segment (260 Ohm/sq x 164 sq)
XRx2 xr1 xr2 vss rppd w=0.5u l=82u
XRx3 xr2 xr3 vss rppd w=0.5u l=82u
XRx4 xr3 xr4 vss rppd w=0.5u l=82u
XRx5 xr4 sb vss rppd w=0.5u l=82u
XRs1 sb sb1 vss rppd w=0.5u l=76u                ; 39.5 kOhm a segment
XRs2 sb1 sb2 vss rppd w=0.5u l=76u
XRs3 sb2 sb3 vss rppd w=0.5u l=76u
XRs4 sb3 vss vss rppd w=0.5u l=76u

*** switched PMOS mirror of identical units (2u/10u, long: small Early error, each its own instance)
* 8 diode units share 0.5 uA: every unit carries one array unit current (62.5 nA) in both ranges. Each output
* (replica, vbc diode, switch replica) has 4 units: one always on, three whose common gate gsw rng ties to ps
* (high range) or to vdd (low range). Range ratio = 4 units / 1 unit. No switch sits in a current path, so no
* switch drop or switch leakage enters the ratio, and every output unit works at the same density in both ranges.
XMns psc nb0 vss vss sg13_lv_nmos w=1u l=4u      ; nbias copy, 0.5 uA
XMnsc ps iref psc vss sg13_lv_nmos w=1u l=1u     ; its cascode: the sink's Vds equals the input diode's
XMpd1a pd1m ps vdd vdd sg13_lv_pmos w=2u l=10u   ; diode unit 1 of 8: 2 x 2u/10u in series (L = 20u: Early error of the ratio halved)
XMpd1b ps ps pd1m vdd sg13_lv_pmos w=2u l=10u
XMpd2a pd2m ps vdd vdd sg13_lv_pmos w=2u l=10u   ; diode unit 2 of 8: 2 x 2u/10u in series (L = 20u: Early error of the ratio halved)
XMpd2b ps ps pd2m vdd sg13_lv_pmos w=2u l=10u
XMpd3a pd3m ps vdd vdd sg13_lv_pmos w=2u l=10u   ; diode unit 3 of 8: 2 x 2u/10u in series (L = 20u: Early error of the ratio halved)
XMpd3b ps ps pd3m vdd sg13_lv_pmos w=2u l=10u
XMpd4a pd4m ps vdd vdd sg13_lv_pmos w=2u l=10u   ; diode unit 4 of 8: 2 x 2u/10u in series (L = 20u: Early error of the ratio halved)
XMpd4b ps ps pd4m vdd sg13_lv_pmos w=2u l=10u
XMpd5a pd5m ps vdd vdd sg13_lv_pmos w=2u l=10u   ; diode unit 5 of 8: 2 x 2u/10u in series (L = 20u: Early error of the ratio halved)
XMpd5b ps ps pd5m vdd sg13_lv_pmos w=2u l=10u
XMpd6a pd6m ps vdd vdd sg13_lv_pmos w=2u l=10u   ; diode unit 6 of 8: 2 x 2u/10u in series (L = 20u: Early error of the ratio halved)
XMpd6b ps ps pd6m vdd sg13_lv_pmos w=2u l=10u
XMpd7a pd7m ps vdd vdd sg13_lv_pmos w=2u l=10u   ; diode unit 7 of 8: 2 x 2u/10u in series (L = 20u: Early error of the ratio halved)
XMpd7b ps ps pd7m vdd sg13_lv_pmos w=2u l=10u
XMpd8a pd8m ps vdd vdd sg13_lv_pmos w=2u l=10u   ; diode unit 8 of 8: 2 x 2u/10u in series (L = 20u: Early error of the ratio halved)
XMpd8b ps ps pd8m vdd sg13_lv_pmos w=2u l=10u
XMpo1a po1m ps vdd vdd sg13_lv_pmos w=2u l=10u   ; replica feed, unit 1 of 4, always on: 2 x 2u/10u in series (L = 20u: Early error of the ratio halved)
XMpo1b r ps po1m vdd sg13_lv_pmos w=2u l=10u
XMpo2a po2m gsw vdd vdd sg13_lv_pmos w=2u l=10u   ; replica feed, unit 2 of 4, high range only: 2 x 2u/10u in series (L = 20u: Early error of the ratio halved)
XMpo2b r gsw po2m vdd sg13_lv_pmos w=2u l=10u
XMpo3a po3m gsw vdd vdd sg13_lv_pmos w=2u l=10u   ; replica feed, unit 3 of 4, high range only: 2 x 2u/10u in series (L = 20u: Early error of the ratio halved)
XMpo3b r gsw po3m vdd sg13_lv_pmos w=2u l=10u
XMpo4a po4m gsw vdd vdd sg13_lv_pmos w=2u l=10u   ; replica feed, unit 4 of 4, high range only: 2 x 2u/10u in series (L = 20u: Early error of the ratio halved)
XMpo4b r gsw po4m vdd sg13_lv_pmos w=2u l=10u
XMpb1a pb1m ps vdd vdd sg13_lv_pmos w=2u l=10u   ; vbc diode feed, unit 1 of 4, always on: 2 x 2u/10u in series (L = 20u: Early error of the ratio halved)
XMpb1b vbc ps pb1m vdd sg13_lv_pmos w=2u l=10u
XMpb2a pb2m gsw vdd vdd sg13_lv_pmos w=2u l=10u   ; vbc diode feed, unit 2 of 4, high range only: 2 x 2u/10u in series (L = 20u: Early error of the ratio halved)
XMpb2b vbc gsw pb2m vdd sg13_lv_pmos w=2u l=10u
XMpb3a pb3m gsw vdd vdd sg13_lv_pmos w=2u l=10u   ; vbc diode feed, unit 3 of 4, high range only: 2 x 2u/10u in series (L = 20u: Early error of the ratio halved)
XMpb3b vbc gsw pb3m vdd sg13_lv_pmos w=2u l=10u
XMpb4a pb4m gsw vdd vdd sg13_lv_pmos w=2u l=10u   ; vbc diode feed, unit 4 of 4, high range only: 2 x 2u/10u in series (L = 20u: Early error of the ratio halved)
XMpb4b vbc gsw pb4m vdd sg13_lv_pmos w=2u l=10u
XMpw1a pw1m ps vdd vdd sg13_lv_pmos w=2u l=10u   ; switch-replica feed, unit 1 of 4, always on: 2 x 2u/10u in series (L = 20u: Early error of the ratio halved)
XMpw1b vref ps pw1m vdd sg13_lv_pmos w=2u l=10u
XMpw2a pw2m gsw vdd vdd sg13_lv_pmos w=2u l=10u   ; switch-replica feed, unit 2 of 4, high range only: 2 x 2u/10u in series (L = 20u: Early error of the ratio halved)
XMpw2b vref gsw pw2m vdd sg13_lv_pmos w=2u l=10u
XMpw3a pw3m gsw vdd vdd sg13_lv_pmos w=2u l=10u   ; switch-replica feed, unit 3 of 4, high range only: 2 x 2u/10u in series (L = 20u: Early error of the ratio halved)
XMpw3b vref gsw pw3m vdd sg13_lv_pmos w=2u l=10u
XMpw4a pw4m gsw vdd vdd sg13_lv_pmos w=2u l=10u   ; switch-replica feed, unit 4 of 4, high range only: 2 x 2u/10u in series (L = 20u: Early error of the ratio halved)
XMpw4b vref gsw pw4m vdd sg13_lv_pmos w=2u l=10u
XMpk1a pk1m ps vdd vdd sg13_lv_pmos w=2u l=10u   ; feed of the sink diode nd, unit 1 of 4, always on: 2 x 2u/10u in series
XMpk1b nd ps pk1m vdd sg13_lv_pmos w=2u l=10u
XMpk2a pk2m gsw vdd vdd sg13_lv_pmos w=2u l=10u   ; feed of the sink diode nd, unit 2 of 4, high range only
XMpk2b nd gsw pk2m vdd sg13_lv_pmos w=2u l=10u
XMpk3a pk3m gsw vdd vdd sg13_lv_pmos w=2u l=10u   ; feed of the sink diode nd, unit 3 of 4, high range only
XMpk3b nd gsw pk3m vdd sg13_lv_pmos w=2u l=10u
XMpk4a pk4m gsw vdd vdd sg13_lv_pmos w=2u l=10u   ; feed of the sink diode nd, unit 4 of 4, high range only
XMpk4b nd gsw pk4m vdd sg13_lv_pmos w=2u l=10u
XMkd nd nd vss vss sg13_lv_nmos w=8u l=10u ng=4  ; sink diode: its copies take the vbc diode's and the switch replica's currents out of sb and xr
* range switch on the gates only (no DC current): transmission gate ps-gsw on when rng = vdd, pull-up when rng = 0
XMiv rngb rng vss vss sg13_lv_nmos w=0.5u l=0.13u  ; inverter for the transmission gate
XMivp rngb rng vdd vdd sg13_lv_pmos w=1u l=0.13u
XMtn ps rng gsw vss sg13_lv_nmos w=0.5u l=0.5u   ; transmission gate, NMOS half (ps down to 0.55 V at 1.08 V)
XMtp ps rngb gsw vdd sg13_lv_pmos w=0.5u l=0.5u  ; transmission gate, PMOS half
XMpu gsw rng vdd vdd sg13_lv_pmos w=0.5u l=0.5u  ; pull-up: switched units off in the low range
XCwg gsw vss cparasitic c=10f

*** replica loop
XMrs r vref rx vss sg13_lv_nmos w=2u l=1u ng=4     ; on-switch replica, 4 units of 0.5u/1u, gate at vref (= vdrvh): holds rx at X like the cells
XMrc rx vbc sr vss sg13_lv_nmos w=4u l=1u ng=4    ; cascode of 4 units (1u/1u fingers): drain at X as in the cells, so S and the unit current match
XMr1a sr vgr r11 vss sg13_lv_nmos w=2u l=10u ad={ae} as={ai} pd={pe} ps={pint} ; replica unit 1 of 4: array unit source, 4 x 2u/10u in series
XMr1b r11 vgr r12 vss sg13_lv_nmos w=2u l=10u ad={ai} as={ai} pd={pint} ps={pint}
XMr1c r12 vgr r13 vss sg13_lv_nmos w=2u l=10u ad={ai} as={ai} pd={pint} ps={pint}
XMr1d r13 vgr vss vss sg13_lv_nmos w=2u l=10u ad={ai} as={ae} pd={pint} ps={pe}
XMr2a sr vgr r21 vss sg13_lv_nmos w=2u l=10u ad={ae} as={ai} pd={pe} ps={pint} ; replica unit 2 of 4: array unit source, 4 x 2u/10u in series
XMr2b r21 vgr r22 vss sg13_lv_nmos w=2u l=10u ad={ai} as={ai} pd={pint} ps={pint}
XMr2c r22 vgr r23 vss sg13_lv_nmos w=2u l=10u ad={ai} as={ai} pd={pint} ps={pint}
XMr2d r23 vgr vss vss sg13_lv_nmos w=2u l=10u ad={ai} as={ae} pd={pint} ps={pe}
XMr3a sr vgr r31 vss sg13_lv_nmos w=2u l=10u ad={ae} as={ai} pd={pe} ps={pint} ; replica unit 3 of 4: array unit source, 4 x 2u/10u in series
XMr3b r31 vgr r32 vss sg13_lv_nmos w=2u l=10u ad={ai} as={ai} pd={pint} ps={pint}
XMr3c r32 vgr r33 vss sg13_lv_nmos w=2u l=10u ad={ai} as={ai} pd={pint} ps={pint}
XMr3d r33 vgr vss vss sg13_lv_nmos w=2u l=10u ad={ai} as={ae} pd={pint} ps={pe}
XMr4a sr vgr r41 vss sg13_lv_nmos w=2u l=10u ad={ae} as={ai} pd={pe} ps={pint} ; replica unit 4 of 4: array unit source, 4 x 2u/10u in series
XMr4b r41 vgr r42 vss sg13_lv_nmos w=2u l=10u ad={ai} as={ai} pd={pint} ps={pint}
XMr4c r42 vgr r43 vss sg13_lv_nmos w=2u l=10u ad={ai} as={ai} pd={pint} ps={pint}
XMr4d r43 vgr vss vss sg13_lv_nmos w=2u l=10u ad={ai} as={ae} pd={pint} ps={pe}
Vlb r r_s dc 0 ac 0                              ; loop break: r drives the follower gate
XMf vdd r_s vgr vss sg13_lv_nmos w=1u l=5u      ; level-shift follower: r = vgr + 0.4..0.55 V keeps the switch replica (r > X + 0.1 V) and the PMOS units (r < vdd - 0.2 V) saturated
XMfs1 vgr nb0 vss vss sg13_lv_nmos w=1u l=4u    ; follower sink, nbias copy 1 of 4 (2 uA: 1/gm of the follower about 30 kOhm, below the line resistor)
XMfs2 vgr nb0 vss vss sg13_lv_nmos w=1u l=4u    ; follower sink, nbias copy 2 of 4
XMfs3 vgr nb0 vss vss sg13_lv_nmos w=1u l=4u    ; follower sink, nbias copy 3 of 4
XMfs4 vgr nb0 vss vss sg13_lv_nmos w=1u l=4u    ; follower sink, nbias copy 4 of 4
XCr vdd r cap_cmim w=73u l=73u                   ; 8 pF, dominant pole of the loop; to vdd so that r starts high at power-up (the replica then pulls it down fast)
XCwr r vss cparasitic c=5f
XRl1 vgr vl1 vss rppd w=0.5u l=38u               ; gate-line resistor 40 kOhm, half 1 of 2: RC with the line (5 us), outside the loop; against 1/gm of the follower (about 30 kOhm) it keeps the line's phase dip near 20 deg
XRl2 vl1 vbn vss rppd w=0.5u l=38u               ; half 2 of 2
XCwv vbn vss cparasitic c=100f                   ; wire from the bias to the array

*** vbc: cascode diode at unit density whose source sb the chain holds at 0.17 V
XMcb vbc vbc sb vss sg13_lv_nmos w=4u l=1u ng=4  ; four cascode units (1u/1u fingers) at four unit currents: vbc = S + Vgs,cas in both ranges
XMkb sb nd vss vss sg13_lv_nmos w=8u l=10u ng=4  ; sink of the vbc diode's current (copy of the same 4 or 1 PMOS units): sb stays at the chain's value, also while vgr settles
XCwb vbc vss cparasitic c=100f                   ; wire along the array

*** vdrvh reference: switch replica on node xr, which the chain holds at X
XMwr vref vref xr vss sg13_lv_nmos w=2u l=1u ng=4 ; four unit switches (0.5u/1u fingers) at four unit currents, as a diode: vref = X + Vgs,sw
XMkx xr nd vss vss sg13_lv_nmos w=8u l=10u ng=4  ; sink of the switch replica's current, copy as above: xr stays at the chain's value

*** vdrvh buffer: 5T OTA (NMOS input) and PMOS pass as a mirror output of ratio 16
XMt1 tl nb0 vss vss sg13_lv_nmos w=1u l=4u       ; tail, nbias copy 1 of 2
XMt2 tl nb0 vss vss sg13_lv_nmos w=1u l=4u       ; tail, nbias copy 2 of 2 (1 uA: gm sets the recovery)
Vlbd vdrvh vdrvh_s dc 0 ac 0                     ; loop break: vdrvh drives the feedback input gate
XM1 oa vdrvh_s tl vss sg13_lv_nmos w=2u l=1u     ; feedback input (diode side, non-inverting)
XM2 g vref tl vss sg13_lv_nmos w=2u l=1u         ; reference input
XM3 oa oa vdd vdd sg13_lv_pmos w=1u l=1u         ; mirror load
XM4 g oa vdd vdd sg13_lv_pmos w=1u l=1u
XMd g g vdd vdd sg13_lv_pmos w=0.5u l=0.5u       ; diode at the OTA output: low impedance, pole of g far above crossover
XMp vdrvh g vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 ; pass, 16 x the diode: sources up to 16 x the tail current
XMb1 vdrvh nb0 vss vss sg13_lv_nmos w=1u l=4u    ; bleed 1 of 2: the pass never idles at zero current
XMb2 vdrvh nb0 vss vss sg13_lv_nmos w=1u l=4u    ; bleed 2 of 2
XCd vdrvh vss cap_cmim w=115u l=115u             ; 19.8 pF: 60 to 70 x the switched gate capacitance (255 unit gates take 0.20 to 0.26 pC): droop 10 mV
XCwd vdrvh vss cparasitic c=100f                 ; wire to the 19 level stages
.ends dac_bias
