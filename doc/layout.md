# dac_array layout

The unit-cell array of duidac (spice/dac_array.sp) drawn by one KLayout script from the kit's PCells:
`make layout` runs layout/dac_array.py and writes build/layout/dac_array.gds; `make layout-png` draws
the picture below from that GDS (layout/plot_layout.py).

![dac_array, units coloured by cell](plots/dac_array_layout.png)

Each of the 15 MSB cells (16 units each) has its own shade of blue, teal, green or violet; orange is b3
(8), yellow b2 (4), red b1 (2), purple b0 (1), dark grey the spare unit and light grey the dummy ring. Under the array: the row of cascodes and switch
pairs, one column a cell, with the swp/swn pins at the bottom edge.

## Size

208.5 x 218.6 um (45,589 um2). Units at a pitch of 11.4 um (x) by 11.2 um (y), 18 x 18 places
(205 x 201 um); the cascode and switch row adds 17 um under it.

## The unit

Four sg13_lv_nmos 2u/10u (the kit's `nmos` PCell) stacked in y at 2.36 um, so that their poly abuts
into one gate, contacted in a row above the stack. The series connection is a Metal1 serpentine
(right, left, right); the drain (top device) goes up a via stack to Metal3, the source (bottom device)
goes down to the vss rail. Every unit is the same cell, placed by translation only: every unit has
the same orientation, and so the same drain and source sides.

## Placement (common centroid)

Quadrant Q0 (grid rows and columns 0..7) is mirrored about both axes of the 16 x 16 grid, so that every
cell has point and mirror symmetry about the array centre: its centroid is the centre and every
linear gradient cancels in it. Within a quadrant the rows and the columns split into A = {0, 3, 5, 6}
and B = {1, 2, 4, 7}, two sets with the same sum (14) and the same sum of squares (70). Each MSB cell
has one unit in each row and each column of one set (a Latin-square pattern in one of the four 4 x 4
blocks A|B x A|B), so its four units in a quadrant spread over the whole quadrant, and quadratic
gradients in x and y cancel in it exactly, as the xy term does by the mirror symmetry. What is left is
of fourth order.

| cell | units | where | cancels |
|---|---|---|---|
| 1..15 (MSB) | 16, 4 a quadrant | one Latin pattern in each quadrant | linear, quadratic (x2, y2, xy) |
| b3 | 8, 2 a quadrant | Q0 (2,2) and (4,4), mirrored | linear, quadratic |
| b2 | 4, 1 a quadrant | Q0 (1,1), mirrored (near the corners) | linear; its mean x2 and y2 are twice the array's |
| b1 | 2 | (7,7) and (8,8), next to the centre | linear; sees almost no quadratic term |
| b0 | 1 | (7,8), next to the centre | centroid half a pitch off the centre in x and y |
| spare | 1 | (8,7), next to the centre | (drain on vss) |

The table is `cell_of()` in layout/dac_array.py; the script checks every cell's unit count.

## Wiring

Each unit row carries up to nine Metal2 tracks over its units, one per cell present in the row
(eight MSB cells, nine in the row with b1 and b0), and a vbn Metal2 line over the gate contacts.
A unit's drain drops on an M3 stub to its cell's track. One vertical Metal4 line per cell
crosses every row, takes the cell's track in each row where the cell has units (Via2, Via3), and runs
down to that cell's cascode; one more M4 line joins the vbn lines. Under the array, each cell's
column holds its cascode (gate on the Metal2 vbc line), and its switch pair (drains on the Metal2
iout and idump lines, gates on M3 lines down to the swp/swn pins). Cascodes and switches have the
schematic's W, L and ng.

## Dummies and ties

A ring of 68 dummy units (the same four devices and poly) surrounds the 16 x 16 grid. Every terminal
of every dummy device is on vss: the gate pad, all S/D strips and the inner stack nodes are one
Metal1 net joined to the vss rail, so LVS drops them as shorted dummies (272 devices).
Substrate ties (the kit's `ptap1`, 10 x 0.78 um) lie under every unit row, above the top row, under the
cascode and switch row, and down both edges, each under a Metal1 vss rail; the rails join the edge bars,
where vss is labelled. The extracted bulk of every device is vss.

## Checks

`signoff run signoff/dac_array.toml --only drc,lvs,pex` gives:

    PASS  lvs          1 of 1 items passed
    PASS  pex          1 of 1 items passed
    PASS  drc          1 of 1 items passed
    SIGNOFF PARTIAL dac_array (not signed off): 3 passed; not run: lock, lef, spec, rebuilt, goals, faults

DRC: zero errors in the kit's KLayout deck (density and antenna rules not run). LVS: the extracted
layout matches spice/dac_array.sp (1,081 devices, 272 shorted dummies dropped).

The extracted netlist (`signoff extract signoff/dac_array.toml dac_array`, build/extracted/dac_array.spice)
was compared with the schematic device by device: 256 four-device stacks of 2u/10u with gate vbn, each
cell's stack count equal to its weight and the spare stack from vss to vss; 57 cascodes and switches
with the schematic's W and L, their fingers extracted one device each (as many as ng); every bulk on
vss. Junction areas: each unit device has its own diffusion, 0.68 um2 and 4.68 um at both ends, now
in the schematic too. The schematic's cascodes and switches give no ad/as/pd/ps; the layout draws
them (a 16u cascode 7.3 um2 in all).

The planted fault tests/faults/array_unit_miswired.patch (one unit of b3 wired to cell 1's track)
keeps DRC clean and fails LVS; it is the [[fault]] of signoff/dac_array.toml.

In the CI run of 6ad5560 the whole configuration ends SIGNOFF PASS. Its array bench (benches/array.sp, the
extracted array fed by the IP's own bias, level stages and regulator) reads:

| corner | dnl_lsb | full scale, high range (uA) | full scale, low range (uA) |
|---|---|---|---|
| tt | 0.0069 | 15.962 | 3.9982 |
| slow_cold | 0.0070 | 15.826 | 3.9684 |
| fast_hot | 0.0117 | 16.005 | 4.0221 |

The same bench on the schematic array (`signoff sim signoff/dac_array.toml array --schematic`, hand runs)
reads the same full scales to five digits at tt and slow_cold (doc/failures.md, 44).
