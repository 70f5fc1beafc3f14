# duidac circuits

This page describes the analog blocks in spice/ and the logic in rtl/. The reason for each device size is
given beside the device in its netlist. The measured figures are in the README and in doc/datasheet.md, each
with the run that made it; the few figures given here come from hand runs of single blocks at the design
stage, of which no record is kept, and are marked so.

## Unit-cell array (dac_array)

Every weight, unary and binary, is a count of one drawn unit source (dac_unit). Each unit is its own
instance, so every weight tracks every other in threshold, Early voltage, temperature and process, and the
binary-to-unary boundary is set by random mismatch alone ("Distributed MOS transistor technique with the
facility of dynamic element matching in binary digital-to-analog converters", sections 2.1 to 2.3). Cells
1 to 15 are the thermometer MSB cells of 16 units. Cells 16 to 19 are b3 to b0, of 8, 4, 2 and 1 units.
255 units steer, and one spare unit loads the gate line next to the array's centre, as drawn (its drain is
tied off).

In each cell the units' drains join at node S, which vbc holds at about 0.15 to 0.2 V through the cascode.
One cascode (W = 1 um a unit, L = 1 um) runs from S to node X, and one switch pair (W = 0.5 um a unit,
L = 1 um) from X to iout (gate swpN) and to idump (gate swnN). Widths scale with the weight, so every cell
runs at one current density and one node-X voltage. swp high steers the cell to iout.

The junction areas are the drawn ones (layout/dac_array.py). Each of a unit's four devices is its own
diffusion, stacked in y and joined by Metal1 straps, so every drain and source is a 0.34 um by 2 um strip
(ad = as = 0.68p, pd = ps = 4.68u). The schematic carries no wire loads. Those of the drawn array are in
its extracted netlist (build/extracted/dac_array.spice), which every bench simulates.

## Bias (dac_bias)

The bias sets the array's gate line vbn through a replica loop, and also gives vbc (the cascodes' gate),
vdrvh (the level stages' high level) and nbias (the regulator's tail). Its noise and its supply rejection are
the output's, since every unit of the array mirrors the replica.

**Reference path.** iref (1 uA into the pin) enters a diode made of a long NMOS stack, eight 4u/10u devices in
series (4u/80u), with no cascode. Three copies of the same stack take 1 uA each: two into a bank of eight
large PMOS diode units (psl, 250 nA a unit) and one into a fixed PMOS diode (pf). Long stacks at 1 uA give the
path low relative noise (its flicker noise falls with gate area, its white noise with gm/I), and the ratio
from iref to full scale (16 in the high range, 4 in the low) passes that noise on. A fixed PMOS mirror from pf
feeds the rppd chain, which sets node S of the replicas (sb, 0.17 V) and node X of the switch replica (xr,
0.40 V), and the short NMOS diode nbs (2 uA), from which every short copy and nbias (through 10 kOhm) are
taken.

**Feed and range ratio.** The replica's feed is eight PMOS units of the psl bank's size (each four 4u/10u
devices in series, 250 nA). Two always feed the replica node r; the other six are steered at their drains,
to r in the high range and to vss in the low range. The feed is 2 uA or 0.5 uA, and the range ratio of 4 is
the count 8/2 of identical units. Every unit stays on in both ranges, so no gate is switched and no off-state
leakage enters the ratio. The switch that is off has 0.4 V or more of cut-off.

**Replica loop.** The replica is 32 array units (eight groups of four 2u/10u stacks) under a cascode (gate
vbc) and an on-switch replica (gate vref), so its drain sits at node X as in the cells. A follower (20u/4u,
12 uA) from r drives the replica's gate, and that gate is the array's gate line vbn itself. The line
(about 120 pF) is inside the loop, so its leakage drops across nothing, and the follower's output
resistance (about 6 kOhm) puts the line's pole near 200 kHz, three times the loop's crossover or more. The
loop's dominant capacitance is on r, referenced to vss: 23 pF in both ranges and 43 pF more in the high range,
where the replica's gm is 2.8 times larger, so that both ranges cross near one frequency. The high-range part
is switched at its top plate by a transmission gate and, in the low range, parked on rp by a second one. rp
is a diode copy of the follower that sits 20 to 40 mV below r's high-range level, so the plate returns with
little charge to share. Vlb breaks the loop between r and the follower's gate for the loop bench.

**Start-up kick.** With Cr to vss, r starts at 0 V, and 0.5 uA would take tens of microseconds to lift it.
A kick NMOS from vdd into r (0.3u/10u) is driven by node kc, which compares a copy of the feed (1u/40u PMOS
units of psl, 62.5 nA always and 187.5 nA more in the high range) with 24 array units on vbn. kc stays high
until the replica carries about a sixth of its final current, then falls over about 2 us (0.2 pF on kc), so
that the kick ends before r and the line overshoot. In steady state kc sits near vss and the kick device is
0.4 V beyond cut-off. rst_n does not act on the bias.

**vbc and vdrvh.** vbc comes from a diode of four cascode units whose source sb the chain holds at 0.17 V. An
NMOS sink, fed from the same range-switched PMOS units as the diode, takes that current out of sb again, so
sb and xr do not move when the range changes. vdrvh comes from a replica switch (unit switches as a diode at
unit current) on node xr, which gives vref = X + Vgs,sw. A 5T OTA and a PMOS pass (current-mirror output,
ratio 16) copy vref to vdrvh, decoupled by 19.8 pF of cap_cmim. Vlbd breaks that buffer's loop at the OTA's
feedback input gate. 8 pF of cap_cmim decouple the bias's supply.

No loop in the bias is self-biased. Every branch hangs on iref, so there is no zero-current state.

## Retiming latch (dac_latch)

Each of the 19 cells has a static CMOS master-slave flip-flop with transmission gates that samples d on the
falling edge of clk. The master is transparent while clk is high and the slave while clk is low, so q takes
the value that d had when clk fell. rst_n low forces q = 0 and qb = vdd at once, whatever clk does. The reset
acts through a NAND in the master loop and a NAND in the slave loop, so both loops agree in either clock phase
and no node is fought over. Every storage node is held by a closed loop in both phases, so the state is
static.

| node | what it holds |
|---|---|
| m1 | master input (d) |
| m2 | NAND(m1, rst_n), not d |
| mf | feedback inverter output |
| s1 | slave node, m2 while clk is low |
| s2 | not s1 |
| sf | NAND(s2, rst_n), fed back to s1 |
| q, qb | not s1, not s2 (one inverter each, so they switch within one small inverter delay) |

With rst_n = 0, m2 = 1 and sf = 1, so s1 = 1 in both clock phases, and q = 0, qb = 1.

The cell toggles at 1 MHz at most and drives one level-stage input (about 6 fF plus wire), so every device
is small: W = 0.3 um (twice the kit minimum, a margin on the narrow-width threshold shift) and L = 0.13 um.
In a hand run at ff, 85 C, 1.32 V the off-leakage was 0.5 nA for the NMOS and 1.6 nA for the PMOS at
W = 0.3 um, and at L = 0.3 um the kit's models leaked more, not less. The cell has 34 devices. The source and drain areas are
the kit's defaults (0.34 um of diffusion each side), what a single-finger layout draws.

## Level stage (dac_lvl)

Two inverters supplied between vdrvh (0.65 to 0.85 V, from dac_bias) and vss give swp = not qb (following
q) and swn = not q (following qb). Both outputs swing from 0 to vdrvh and drive the gates of one switch pair
(sg13_lv_nmos, L = 1 um, up to W = 8 um, about 30 fF of gate each plus its wire). The inputs swing from 0 to
vdd, and vdd is at least 0.23 V above vdrvh, so a high input turns the PMOS fully off and neither state
draws static current.

The crossing point is high. The output that rises must rise before the other one falls, so that one switch
of the pair is always on and node X never floats. The PMOS pull-up (|Vgs| = vdrvh) is made much stronger
than the NMOS pull-down (Vgs = vdd), so the crossing voltage is near vdrvh x Ip / (Ip + In). The NMOS is long
and narrow, which also keeps its gate small. Hand runs into an 8u/1u switch gate over the corners and vdrvh
from 0.65 to 0.85 V gave a rise of 0.2 to 1.2 ns, a fall of 4.5 to 7.6 ns (10 to 90 %) and a crossing at
0.8 x vdrvh or higher, all far inside the 500 ns from the falling clock edge to the next code.

The stage is combinational, so a DC operating point with q and qb held by sources sets swp and swn to
defined levels. The linearity, compliance, loop and psrr benches rely on that.

## Dump-node regulator (dac_reg)

The regulator holds the dump node (the drains of the 19 dump-side switches) at vcm, the TIA's common-mode
voltage (0.65 to 0.9 V), so that both drains of every switch pair see one voltage. It contains:

- a five-transistor OTA with an NMOS input pair and a 1 uA tail from nbias, with dump on the diode-side gate
  (non-inverting to the OTA output) and vcm on the output-side gate;
- a PMOS common-source pass from vdd to dump, carrying from 3 uA (the bleed alone, code 255) to 19 uA (code 0,
  high range);
- a Miller capacitor Cc in series with a nulling resistor Rz from the pass gate to dump;
- a 3 uA bleed sink from dump to vss, copies of the nbias diode (W = 1u, L = 4u, 0.5 uA each).

The OTA output (the pass gate, node pg) and dump are the two high-impedance nodes, and Cc splits them. The
unity-gain frequency is gm1 / (2 pi Cc). Past the zero at 1 / (2 pi Rz Cc) the loop gain flattens at about
gm1 x Rz. Rz is kept as small as a left-half-plane zero allows at the lowest pass current (Rz > 1/gm2 at
3 uA, 85 C, bcs), so that this plateau stays near 0.2 and no second unity-gain crossing appears at code 0.
Vlb, between dump and the OTA input gate dump_s, breaks the loop for the loop bench (a gate, so the break is
exact at DC).

## Analog top (duidac_core)

spice/duidac_core.sp is included by the benches and is not listed to sign-off (its leaf blocks are). It
holds two levels:

| subcircuit | contents |
|---|---|
| duidac_an | bias, array, regulator and the 19 level stages, with the level stages' inputs q and qb and the dump node as ports (the static-code benches drive q and qb, and the loop bench injects into dump) |
| duidac_core | duidac_an with the 19 retiming latches in front: latch i samples t_i (cells 1 to 15) or b3 to b0 (cells 16 to 19), and rst_n low sends every cell to the dump side at once |

The nets between blocks carry estimated wire loads (kit cparasitic), since the top is not drawn.

## Logic (duidac_logic)

The code and the range select are registered on the rising edge of clk. The analog latches resample t and b
on the falling edge, half a period later, so a decoder glitch after the rising edge never reaches the array.
rngq goes to the bias directly, so the range changes at the rising edge, half a period before the code
registered with it. The bias then takes about 10 us to settle (range_settle_us), against which the half
period does not count. rst_n is an asynchronous active-low reset to code 0 and the low range, with every cell
on the dump side, so a reset in the high range is followed by a range change after release.

| output | function |
|---|---|
| t[k], k = 1 to 15 | 1 for k <= code[7:4]: unary MSB cells of 16 LSB each |
| b[3:0] | code[3:0]: binary cells of 8, 4, 2 and 1 LSB |
| rngq | rng, registered, so a range change never lands mid-period |

Every output comes from a register (rngq, b) or from the decoder of registered bits (t).

## Real-number model (duidac_model)

rtl/duidac_model.sv has the ports of duidac_core, with vdd, vss, iref and vcm as reals and iout as a real
(amperes sunk). Paired with duidac_logic it behaves as the whole DAC. In each range r it holds a unit current
and one error term for each cell k, so that a cell's current is

    I_k,r = n_k x I_unit,r + e_k,r        (n_k = 16 for t1 to t15, then 8, 4, 2, 1)

and the output is

    iout = iref / iref_run x [ (1 - w) x I_low + w x I_high ],    I_r = I_zero,r + sum of I_k,r over the cells on

where iref_run is the reference current of the block run that gave the parameters, and w is the bias state,
0 settled in the low range and 1 in the high. A range change moves w as a first-order step with time
constant TAU_US (1.78 us, a first-order fit to the top bench's range_settle_us of 10.6 us at tt to 0.5 LSB of
a 12 uA step). The cells are retimed on the falling edge of clk, and rst_n low clears them at once. An unknown
cell state or range gives a NaN output, so that an unknown input is seen in a system simulation.

The model reads its parameters from a file given as +duidac_params=FILE (or its PARAMS parameter), which
tools/model_params.py writes from a block run. The file holds the keys iref, unit_low, unit_high, zero_low,
zero_high, and err_low K and err_high K for each cell K, each once. A missing key, a key given twice or an
unreadable line stops the simulation. With no file the currents are nominal (4 uA and 16 uA full scale, no
error terms).
