* dac_reg: dump-node regulator

.subckt dac_reg vdd vss vcm dump nbias

Vlb dump dump_s dc 0 ac 0

* OTA input pair: W/L = 0.25 puts Vgs near 0.43 V at ss, -20 C (0.30 V at ff, 85 C) at 0.5 uA, so that the
* tail keeps 0.2 V at vcm = 0.65 V and the output reaches down to about 0.6 V at vcm = 0.9 V [F5]; the low
* W/L also keeps gm1 (6 to 9 uS) and with it the gm1 x Rz plateau small. 4 um2 of gate each: input offset
* about 3 mV (1 sigma, with the mirror), the main part of dump's error from vcm.
XM1 da dump_s tail vss sg13_lv_nmos w=1u l=4u ng=1
XM2 pg vcm tail vss sg13_lv_nmos w=1u l=4u ng=1
* PMOS mirror load: wide (Vsg near 0.42 V at ss, -20 C) so that M1 keeps about 0.2 V of Vds at vcm = 0.9 V
* and vdd = 1.08 V; L = 2u for the OTA gain (systematic offset = output swing / gain, a few mV).
XM3 da da vdd vdd sg13_lv_pmos w=8u l=2u ng=2
XM4 pg da vdd vdd sg13_lv_pmos w=8u l=2u ng=2
* tail 1 uA: two copies of the nbias diode (0.5 uA each)
XM5a tail nbias vss vss sg13_lv_nmos w=1u l=4u ng=1
XM5b tail nbias vss vss sg13_lv_nmos w=1u l=4u ng=1

* pass: W/L = 200 keeps it in weak inversion at 19 uA, Vsg 0.44 V at ss, -20 C, 1.08 V, so its gate sits
* near 0.64 V and it stays saturated with 0.18 V across it (vcm = 0.9 V) [F5]. L = 0.5u rather than longer:
* its gate capacitance C1 (0.12 to 0.22 pF) against Cc sets how far dump jumps before the OTA acts on a
* code step.
XMP dump pg vdd vdd sg13_lv_pmos w=100u l=0.5u ng=10

* compensation: Cc = 0.6 pF (cmim 20 x 20 um, 1.5 fF/um2): UGB near 1.8 MHz with gm1 of 6.5 to 8.5 uS,
* fast enough that dump is back within 1 mV about 0.4 us after a full-scale code step.
* Rz = 22 kOhm (rppd, 260 Ohm/sq: w=0.5u l=42u): 1.6 x 1/gm2 (gm2 = 82 to 86 uS at 3 uA, 85 C) at bcs
* (234 Ohm/sq, 19.5 kOhm), so the zero stays in the left half-plane at every load; the high-frequency
* plateau gm1 x Rz is about 0.15 to 0.25, so |T| never climbs back to 1 past the first crossing at code 0.
XRz pg cz vss rppd w=0.5u l=42u b=0
XCc cz dump cap_cmim w=20u l=20u

* bleed 3 uA: six copies of the nbias diode, so the pass never falls below 3 uA (its gm sets the
* loop's second pole at code 255).
XMb1 dump nbias vss vss sg13_lv_nmos w=1u l=4u ng=1
XMb2 dump nbias vss vss sg13_lv_nmos w=1u l=4u ng=1
XMb3 dump nbias vss vss sg13_lv_nmos w=1u l=4u ng=1
XMb4 dump nbias vss vss sg13_lv_nmos w=1u l=4u ng=1
XMb5 dump nbias vss vss sg13_lv_nmos w=1u l=4u ng=1
XMb6 dump nbias vss vss sg13_lv_nmos w=1u l=4u ng=1

* estimated wire loads (kit wire-load element, follows the cap corner)
XCw1 pg vss cparasitic c=10f
XCw2 cz vss cparasitic c=5f
XCw3 tail vss cparasitic c=3f
XCw4 da vss cparasitic c=3f

.ends dac_reg
