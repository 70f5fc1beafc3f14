* dac_bias: bias and range select

* long NMOS stack, eight W/10u in series: reference input and its copies
.subckt bias_n8 d g s w=2u
XM1 d  g m1 s sg13_lv_nmos w={w} l=10u ad={0.34e-6*w} pd={2*w+0.68e-6} as={0.19e-6*w} ps=0.38u
XM2 m1 g m2 s sg13_lv_nmos w={w} l=10u ad={0.19e-6*w} pd=0.38u as={0.19e-6*w} ps=0.38u
XM3 m2 g m3 s sg13_lv_nmos w={w} l=10u ad={0.19e-6*w} pd=0.38u as={0.19e-6*w} ps=0.38u
XM4 m3 g m4 s sg13_lv_nmos w={w} l=10u ad={0.19e-6*w} pd=0.38u as={0.19e-6*w} ps=0.38u
XM5 m4 g m5 s sg13_lv_nmos w={w} l=10u ad={0.19e-6*w} pd=0.38u as={0.19e-6*w} ps=0.38u
XM6 m5 g m6 s sg13_lv_nmos w={w} l=10u ad={0.19e-6*w} pd=0.38u as={0.19e-6*w} ps=0.38u
XM7 m6 g m7 s sg13_lv_nmos w={w} l=10u ad={0.19e-6*w} pd=0.38u as={0.19e-6*w} ps=0.38u
XM8 m7 g s  s sg13_lv_nmos w={w} l=10u ad={0.19e-6*w} pd=0.38u as={0.34e-6*w} ps={2*w+0.68e-6}
.ends bias_n8

* long PMOS stack, four W/10u in series: low-noise feed of the replica
.subckt bias_p4 d g s w=4u
XM1 d  g m1 s sg13_lv_pmos w={w} l=10u ad={0.34e-6*w} pd={2*w+0.68e-6} as={0.19e-6*w} ps=0.38u
XM2 m1 g m2 s sg13_lv_pmos w={w} l=10u ad={0.19e-6*w} pd=0.38u as={0.19e-6*w} ps=0.38u
XM3 m2 g m3 s sg13_lv_pmos w={w} l=10u ad={0.19e-6*w} pd=0.38u as={0.19e-6*w} ps=0.38u
XM4 m3 g s  s sg13_lv_pmos w={w} l=10u ad={0.19e-6*w} pd=0.38u as={0.34e-6*w} ps={2*w+0.68e-6}
.ends bias_p4

* four array units side by side: four sg13_lv_nmos 2u fingers, four deep in series (the array's 2u/40u unit)
.subckt bias_u4 d g s
XM1 d  g m1 s sg13_lv_nmos w=8u l=10u ng=4
XM2 m1 g m2 s sg13_lv_nmos w=8u l=10u ng=4
XM3 m2 g m3 s sg13_lv_nmos w=8u l=10u ng=4
XM4 m3 g s  s sg13_lv_nmos w=8u l=10u ng=4
.ends bias_u4

.subckt dac_bias vdd vss iref rng vbn vbc vdrvh nbias

*** reference input
* 4u/80u stacks at 1 uA, 320 um2 of gate each: long, so the white and flicker noise of the path to the
* replica's feed stays a few pA/sqrt(Hz) at full scale; 4u wide, so the copies stay saturated with psl and pf
* near 0.46 V at ss, 1.08 V, 85 C (at 2u they did not, design review B6). No cascode diode: the pin sits near 0.7 V.
Xin iref iref vss bias_n8 w=4u                    ; input diode, 1 uA
XcA1 psl iref vss bias_n8 w=4u                     ; copy A 1 of 2: 1 uA into the low-noise PMOS diode bank
XcA2 psl iref vss bias_n8 w=4u                     ; copy A 2 of 2
XcB pf iref vss bias_n8 w=4u                      ; copy B: 1 uA into the fixed PMOS mirror
XCwi iref vss cparasitic c=20f

*** fixed PMOS mirror: rppd chain and the short bias diode
XMpf0a pf pf vdd vdd sg13_lv_pmos w=2u l=10u      ; diode 1 of 2 (0.5 uA each)
XMpf0b pf pf vdd vdd sg13_lv_pmos w=2u l=10u      ; diode 2 of 2
XMpf1 xr pf vdd vdd sg13_lv_pmos w=2u l=10u       ; chain 1 of 2
XMpf2 xr pf vdd vdd sg13_lv_pmos w=2u l=10u       ; chain 2 of 2
XMpf3 nbs pf vdd vdd sg13_lv_pmos w=2u l=10u      ; short diode feed 1 of 4
XMpf4 nbs pf vdd vdd sg13_lv_pmos w=2u l=10u      ; short diode feed 2 of 4
XMpf6 nbs pf vdd vdd sg13_lv_pmos w=2u l=10u      ; short diode feed 3 of 4
XMpf7 nbs pf vdd vdd sg13_lv_pmos w=2u l=10u      ; short diode feed 4 of 4
* chain: xr = 1.07 uA x 371 kOhm = 0.40 V (X of the cells), sb = 1.07 uA x 158 kOhm = 0.17 V (S of the cells)
XRx1 xr xr1 vss rppd w=0.5u l=82u                 ; 42.6 kOhm a segment (260 Ohm/sq x 164 sq)
XRx2 xr1 xr2 vss rppd w=0.5u l=82u
XRx3 xr2 xr3 vss rppd w=0.5u l=82u
XRx4 xr3 xr4 vss rppd w=0.5u l=82u
XRx5 xr4 sb vss rppd w=0.5u l=82u
XRs1 sb sb1 vss rppd w=0.5u l=76u                 ; 39.5 kOhm a segment
XRs2 sb1 sb2 vss rppd w=0.5u l=76u
XRs3 sb2 sb3 vss rppd w=0.5u l=76u
XRs4 sb3 vss vss rppd w=0.5u l=76u

*** short bias diode nbs: the 1u/4u density at 0.5 uA for every short copy and for the regulator
* 2 uA, not 1: the line buffer's sink copies nbs 6 times, and its noise near the loop's crossover reaches the
* output through the buffer's output resistance
XMs1 nbs nbs vss vss sg13_lv_nmos w=1u l=4u       ; 1 of 4
XMs2 nbs nbs vss vss sg13_lv_nmos w=1u l=4u       ; 2 of 4
XMs3 nbs nbs vss vss sg13_lv_nmos w=1u l=4u       ; 3 of 4
XMs4 nbs nbs vss vss sg13_lv_nmos w=1u l=4u       ; 4 of 4
XRnb nbs nbias vss rppd w=0.5u l=20u              ; 10 kOhm: keeps the regulator's kicks on nbias off the internal copies
XCwn nbias vss cparasitic c=50f                   ; wire to the regulator

*** low-noise feed of the replica
* big unit: 4u/40u PMOS stack at 250 nA, long for low flicker noise; eight in the diode bank, eight into r. Two feed
* units are always on and six go to r in the high range only: range ratio 8/2 by count. The six are steered
* at their drains, so the off state has no gate leakage in the ratio; the switch that is off has its gate at
* vdd and its source at r or fs, 0.4 V or more below it.
Xpd1 psl psl vdd bias_p4 w=4u                     ; diode bank, 8 x 250 nA from copy A
Xpd2 psl psl vdd bias_p4 w=4u
Xpd3 psl psl vdd bias_p4 w=4u
Xpd4 psl psl vdd bias_p4 w=4u
Xpd5 psl psl vdd bias_p4 w=4u
Xpd6 psl psl vdd bias_p4 w=4u
Xpd7 psl psl vdd bias_p4 w=4u
Xpd8 psl psl vdd bias_p4 w=4u
Xpo1 r psl vdd bias_p4 w=4u                       ; feed 1 of 8, always on
Xpo2 r psl vdd bias_p4 w=4u                       ; feed 2 of 8, always on
Xpo3 fs psl vdd bias_p4 w=4u                      ; feed 3 of 8, steered
Xpo4 fs psl vdd bias_p4 w=4u                      ; feed 4 of 8, steered
Xpo5 fs psl vdd bias_p4 w=4u                      ; feed 5 of 8, steered
Xpo6 fs psl vdd bias_p4 w=4u                      ; feed 6 of 8, steered
Xpo7 fs psl vdd bias_p4 w=4u                      ; feed 7 of 8, steered
Xpo8 fs psl vdd bias_p4 w=4u                      ; feed 8 of 8, steered
XMfr r rngb fs vdd sg13_lv_pmos w=2u l=1u         ; steering to r, high range
XMfd vss rng fs vdd sg13_lv_pmos w=2u l=1u        ; steering to vss, low range: fs stays near |Vgs| = 0.45 V
XCwf fs vss cparasitic c=10f

*** switched PMOS mirror of identical units (2u/10u, long: small Early error, each its own instance)
* 8 diode units share 0.5 uA: every unit carries one array unit current (62.5 nA) in both ranges. Each output
* (vbc diode, switch replica, sink diode nd) has 4 units: one always on, three whose common
* gate gsw rng ties to ps (high range) or to vdd (low range). These set bias levels only, not the full scale.
XMns ps nbs vss vss sg13_lv_nmos w=1u l=4u        ; short copy, 0.5 uA
XMpd1a pd1m ps vdd vdd sg13_lv_pmos w=2u l=10u    ; diode unit 1 of 8: 2 x 2u/10u in series
XMpd1b ps ps pd1m vdd sg13_lv_pmos w=2u l=10u
XMpd2a pd2m ps vdd vdd sg13_lv_pmos w=2u l=10u    ; diode unit 2 of 8
XMpd2b ps ps pd2m vdd sg13_lv_pmos w=2u l=10u
XMpd3a pd3m ps vdd vdd sg13_lv_pmos w=2u l=10u    ; diode unit 3 of 8
XMpd3b ps ps pd3m vdd sg13_lv_pmos w=2u l=10u
XMpd4a pd4m ps vdd vdd sg13_lv_pmos w=2u l=10u    ; diode unit 4 of 8
XMpd4b ps ps pd4m vdd sg13_lv_pmos w=2u l=10u
XMpd5a pd5m ps vdd vdd sg13_lv_pmos w=2u l=10u    ; diode unit 5 of 8
XMpd5b ps ps pd5m vdd sg13_lv_pmos w=2u l=10u
XMpd6a pd6m ps vdd vdd sg13_lv_pmos w=2u l=10u    ; diode unit 6 of 8
XMpd6b ps ps pd6m vdd sg13_lv_pmos w=2u l=10u
XMpd7a pd7m ps vdd vdd sg13_lv_pmos w=2u l=10u    ; diode unit 7 of 8
XMpd7b ps ps pd7m vdd sg13_lv_pmos w=2u l=10u
XMpd8a pd8m ps vdd vdd sg13_lv_pmos w=2u l=10u    ; diode unit 8 of 8
XMpd8b ps ps pd8m vdd sg13_lv_pmos w=2u l=10u
XMpb1a pb1m ps vdd vdd sg13_lv_pmos w=2u l=10u    ; vbc diode feed, unit 1 of 4, always on
XMpb1b vbc ps pb1m vdd sg13_lv_pmos w=2u l=10u
XMpb2a pb2m gsw vdd vdd sg13_lv_pmos w=2u l=10u   ; vbc diode feed, unit 2 of 4, high range only
XMpb2b vbc gsw pb2m vdd sg13_lv_pmos w=2u l=10u
XMpb3a pb3m gsw vdd vdd sg13_lv_pmos w=2u l=10u   ; vbc diode feed, unit 3 of 4, high range only
XMpb3b vbc gsw pb3m vdd sg13_lv_pmos w=2u l=10u
XMpb4a pb4m gsw vdd vdd sg13_lv_pmos w=2u l=10u   ; vbc diode feed, unit 4 of 4, high range only
XMpb4b vbc gsw pb4m vdd sg13_lv_pmos w=2u l=10u
XMpw1a pw1m ps vdd vdd sg13_lv_pmos w=2u l=10u    ; switch-replica feed, unit 1 of 4, always on
XMpw1b vref ps pw1m vdd sg13_lv_pmos w=2u l=10u
XMpw2a pw2m gsw vdd vdd sg13_lv_pmos w=2u l=10u   ; switch-replica feed, unit 2 of 4, high range only
XMpw2b vref gsw pw2m vdd sg13_lv_pmos w=2u l=10u
XMpw3a pw3m gsw vdd vdd sg13_lv_pmos w=2u l=10u   ; switch-replica feed, unit 3 of 4, high range only
XMpw3b vref gsw pw3m vdd sg13_lv_pmos w=2u l=10u
XMpw4a pw4m gsw vdd vdd sg13_lv_pmos w=2u l=10u   ; switch-replica feed, unit 4 of 4, high range only
XMpw4b vref gsw pw4m vdd sg13_lv_pmos w=2u l=10u
XMpk1a pk1m ps vdd vdd sg13_lv_pmos w=2u l=10u    ; feed of the sink diode nd, unit 1 of 4, always on
XMpk1b nd ps pk1m vdd sg13_lv_pmos w=2u l=10u
XMpk2a pk2m gsw vdd vdd sg13_lv_pmos w=2u l=10u   ; feed of the sink diode nd, unit 2 of 4, high range only
XMpk2b nd gsw pk2m vdd sg13_lv_pmos w=2u l=10u
XMpk3a pk3m gsw vdd vdd sg13_lv_pmos w=2u l=10u   ; feed of the sink diode nd, unit 3 of 4, high range only
XMpk3b nd gsw pk3m vdd sg13_lv_pmos w=2u l=10u
XMpk4a pk4m gsw vdd vdd sg13_lv_pmos w=2u l=10u   ; feed of the sink diode nd, unit 4 of 4, high range only
XMpk4b nd gsw pk4m vdd sg13_lv_pmos w=2u l=10u
XMkd nd nd vss vss sg13_lv_nmos w=8u l=10u ng=4   ; sink diode: its copies take the vbc diode's and the switch replica's currents out of sb and xr
* range switch on the gates only (no DC current): transmission gate ps-gsw on when rng = vdd, pull-up when rng = 0
XMiv rngb rng vss vss sg13_lv_nmos w=0.5u l=0.13u ; inverter for the transmission gate and the steering switches
XMivp rngb rng vdd vdd sg13_lv_pmos w=1u l=0.13u
XMtn ps rng gsw vss sg13_lv_nmos w=0.5u l=0.5u    ; transmission gate, NMOS half (ps down to 0.55 V at 1.08 V)
XMtp ps rngb gsw vdd sg13_lv_pmos w=0.5u l=0.5u   ; transmission gate, PMOS half
XMpu gsw rng vdd vdd sg13_lv_pmos w=0.5u l=0.5u   ; pull-up: switched units off in the low range
XCwg gsw vss cparasitic c=10f

*** replica loop
* 32 array units at the array's density (M = 8 times four): 2 uA (high) or 0.5 uA (low), the feed's current
XMrs r vref rx vss sg13_lv_nmos w=16u l=1u ng=8   ; on-switch replica, 32 units of 0.5u/1u in the array's 2u fingers, gate at vref (= vdrvh)
XMrc rx vbc sr vss sg13_lv_nmos w=32u l=1u ng=8   ; cascode of 32 units in the array's 4u fingers, so S is the cells' (a 1u finger has a higher threshold)
Xr1 sr vbn vss bias_u4                            ; replica units 1 to 4
Xr2 sr vbn vss bias_u4                            ; replica units 5 to 8
Xr3 sr vbn vss bias_u4                            ; replica units 9 to 12
Xr4 sr vbn vss bias_u4                            ; replica units 13 to 16
Xr5 sr vbn vss bias_u4                            ; replica units 17 to 20
Xr6 sr vbn vss bias_u4                            ; replica units 21 to 24
Xr7 sr vbn vss bias_u4                            ; replica units 25 to 28
Xr8 sr vbn vss bias_u4                            ; replica units 29 to 32
Vlb r r_s dc 0 ac 0                               ; loop break: r drives the line buffer's gate
* line buffer inside the loop: the gate line is the replica's own gate, so its leakage drops across nothing
XMf vdd r_s vbn vss sg13_lv_nmos w=20u l=4u ng=4  ; follower, 12 uA: Vgs near 0.25 V at fast_hot keeps the replica's cascode saturated in the low range; L = 4u: its drain at vdd reaches vbn as gds/gm
XMfs vbn nbs vss vss sg13_lv_nmos w=24u l=4u ng=24 ; follower sink, 24 fingers of the short diode (1u/4u at 0.5 uA): 12 uA; 1/(gm + gmb) near 6 kOhm, line pole near 200 kHz
XCwv vbn vss cparasitic c=100f                    ; wire from the bias to the array
* dominant pole at r to vss: 23 pF in both ranges and 43 pF more in the high range, where the replica's gm is 2.8 x
XCr1 r vss cap_cmim w=124u l=124u                 ; 23 pF
XCr2 rc vss cap_cmim w=120u l=120u                ; 21.6 pF, high range
XCr3 rc vss cap_cmim w=120u l=120u                ; 21.6 pF, high range
* Switch the high-range part at its top plate, and park it on rp in the low range: rc never floats, and the
* gate that is open sees 0.4 V or more of cut-off on both halves, so it leaks nothing into r.
XMcn r cr rc vss sg13_lv_nmos w=2u l=1u           ; r to rc, NMOS half: L = 1u for a soft edge at a range change
XMcp r crb rc vdd sg13_lv_pmos w=4u l=1u          ; r to rc, PMOS half: about 8 kOhm with the NMOS, its zero with 43 pF near 460 kHz
XMpn rp crb rc vss sg13_lv_nmos w=2u l=1u         ; rc to rp, low range, NMOS half: carries the park at fast_hot (rp near 0.42 V)
XMpp rp cr rc vdd sg13_lv_pmos w=4u l=1u          ; PMOS half: carries it at slow_cold (rp near 0.69 V)
XMib crb rng vss vss sg13_lv_nmos w=0.5u l=4u     ; slow inverters for the plate switches: long gates give edges of tens of ns
XMibp crb rng vdd vdd sg13_lv_pmos w=0.5u l=4u
XMic cr crb vss vss sg13_lv_nmos w=0.5u l=4u
XMicp cr crb vdd vdd sg13_lv_pmos w=0.5u l=4u
* park level: a diode copy of the follower on 8 array units at the high range's unit current, so rp tracks
* r's high-range level over the corners and the plate returns to r with little charge to share
XMpf5 rp pf vdd vdd sg13_lv_pmos w=2u l=10u       ; park feed, 0.5 uA
XMpk rp rp pq vss sg13_lv_nmos w=2u l=4u         ; follower copy at 0.4 x its density: rp 20 to 40 mV below r, so the plate's return does not overshoot
Xpq1 pq pq vss bias_u4                            ; units 1 to 4 as a diode, 62.5 nA each
Xpq2 pq pq vss bias_u4                            ; units 5 to 8
XCwr r vss cparasitic c=5f
XCwc rc vss cparasitic c=5f

*** start-up kick
* kc compares a copy of the feed (1u/40u units of psl: 62.5 nA always, 187.5 nA more in the high range) with 24
* array units on vbn (finally 1.5 uA or 375 nA): high until the replica carries a sixth of its final current, so
* the kick's turn-off delay lands below the final level
Xqr1 kc psl vdd bias_p4 w=1u                      ; kick reference, always on
Xqr2 ks psl vdd bias_p4 w=1u                      ; kick reference, steered 1 of 3
Xqr3 ks psl vdd bias_p4 w=1u                      ; kick reference, steered 2 of 3
Xqr4 ks psl vdd bias_p4 w=1u                      ; kick reference, steered 3 of 3
XMqr kc rngb ks vdd sg13_lv_pmos w=1u l=1u        ; steering to kc, high range
XMqd vss rng ks vdd sg13_lv_pmos w=1u l=1u        ; steering to vss, low range
Xq1 kc vbn vss bias_u4                            ; replica copy, units 1 to 4
Xq2 kc vbn vss bias_u4                            ; replica copy, units 5 to 8
Xq3 kc vbn vss bias_u4                            ; replica copy, units 9 to 12
Xq4 kc vbn vss bias_u4                            ; replica copy, units 13 to 16
Xq5 kc vbn vss bias_u4                            ; replica copy, units 17 to 20
Xq6 kc vbn vss bias_u4                            ; replica copy, units 21 to 24
* kick: a few uA into r while kc is high, weaker as r rises; in steady state kc sits near vss and the kick is
* 0.4 V beyond cut-off. One device: the middle node of a series pair floats once both are off
XMk vdd kc r vss sg13_lv_nmos w=0.3u l=10u        ; kick, 1 to 4 uA at the start
XCk kc vss cap_cmim w=11.5u l=11.5u              ; 0.2 pF: kc falls over about 2 us (slow_cold), so the kick ends smoothly

*** vbc: cascode diode at unit density whose source sb the chain holds at 0.17 V
XMcb vbc vbc sb vss sg13_lv_nmos w=4u l=1u ng=4   ; four cascode units (1u/1u fingers) at four unit currents: vbc = S + Vgs,cas in both ranges
XMkb sb nd vss vss sg13_lv_nmos w=8u l=10u ng=4   ; sink of the vbc diode's current (copy of the same 4 or 1 PMOS units): sb stays at the chain's value
XCwb vbc vss cparasitic c=100f                    ; wire along the array

*** vdrvh reference: switch replica on node xr, which the chain holds at X
XMwr vref vref xr vss sg13_lv_nmos w=2u l=1u ng=4 ; four unit switches (0.5u/1u fingers) at four unit currents, as a diode: vref = X + Vgs,sw
XMkx xr nd vss vss sg13_lv_nmos w=8u l=10u ng=4   ; sink of the switch replica's current, copy as above: xr stays at the chain's value

*** vdrvh buffer: 5T OTA (NMOS input) and PMOS pass as a mirror output of ratio 16
XMt1 tl nbs vss vss sg13_lv_nmos w=1u l=4u        ; tail, short copy 1 of 2
XMt2 tl nbs vss vss sg13_lv_nmos w=1u l=4u        ; tail, short copy 2 of 2 (1 uA: gm sets the recovery)
Vlbd vdrvh vdrvh_s dc 0 ac 0                      ; loop break: vdrvh drives the feedback input gate
XM1 oa vdrvh_s tl vss sg13_lv_nmos w=2u l=1u      ; feedback input (diode side, non-inverting)
XM2 g vref tl vss sg13_lv_nmos w=2u l=1u          ; reference input
XM3 oa oa vdd vdd sg13_lv_pmos w=1u l=1u          ; mirror load
XM4 g oa vdd vdd sg13_lv_pmos w=1u l=1u
XMd g g vdd vdd sg13_lv_pmos w=0.5u l=0.5u        ; diode at the OTA output: low impedance, pole of g far above crossover
XMp vdrvh g vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 ; pass, 16 x the diode: sources up to 16 x the tail current
XMb1 vdrvh nbs vss vss sg13_lv_nmos w=1u l=4u     ; bleed 1 of 2: the pass never idles at zero current
XMb2 vdrvh nbs vss vss sg13_lv_nmos w=1u l=4u     ; bleed 2 of 2
XCd vdrvh vss cap_cmim w=115u l=115u              ; 19.8 pF: 60 to 70 x the switched gate capacitance (255 unit gates take 0.20 to 0.26 pC): droop 10 mV
XCwd vdrvh vss cparasitic c=100f                  ; wire to the 19 level stages
XCdd vdd vss cap_cmim w=73u l=73u                 ; 8 pF supply decoupling at the bias, as much as the former Cr to vdd gave the supply
.ends dac_bias
