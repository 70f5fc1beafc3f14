# duidac

duidac is an 8-bit current-steering **sink** DAC with two full-scale ranges, 4 uA and 16 uA, that cancels
ambient light at the transimpedance input of a PPG front end. It runs from a 1.2 V rail (1.08 to 1.32 V,
-20 to 85 C) on IHP SG13G2 sg13_lv MOS. Every weight of its array, unary and binary, is a count of one drawn
unit source (distributed unit-size MOS), each unit its own instance, so that the weights track each other in
threshold, Early voltage, temperature and process. The four MSBs steer 15 thermometer cells of 16 units, the
four LSBs binary cells of 8, 4, 2 and 1 units; every unit is always on and only steered, to the output or to
a dump node that a regulator holds at the TIA's common-mode voltage.

```
 code[7:0] ─►┌──────────────┐ t[15:1],b[3:0] ┌───────────┐ q/qb ┌──────────┐ swp/swn ┌───────────┐ iout
 clk 1 MHz ─►│ duidac_logic │───────────────►│ dac_latch │─────►│ dac_lvl  │────────►│ dac_array │───► TIA
 rng ───────►│ input reg,   │ rngq           │ x19, fall │ x19  │ x19, on  │  x19    │ 15x16u +  │ idump
 rst_n ─────►│ 4->15 decode │──────┐         │ edge, rst │      │ vdrvh    │         │ 8,4,2,1u  │──┐
             └──────────────┘      │         └───────────┘      └──────────┘         └───────────┘  │
 iref 1 uA ─►┌─────────────────────▼─────────────────────────────┐  vdrvh ▲   vbn, vbc ▲             │
             │ dac_bias: long reference stacks, PMOS feed of 8   ├────────┴────────────┘              │
             │ 32-unit replica loop driving vbn, kick, vbc, vdrvh│──nbias──►┌──────────┐ dump node  │
             └───────────────────────────────────────────────────┘          │ dac_reg  │◄───────────┘
 vcm (TIA CM, 0.65-0.9 V) ─────────────────────────────────────────────────►│ 5T OTA + │
                                                                            │ PMOS pass│
                                                                            └──────────┘
```

## Results

<!-- results: begin -->

From `signoff run signoff/duidac.toml` (verdict: PASS), with the array extracted from its layout and the other blocks as schematics with estimated wire loads; 'Where' names the corner (and mismatch sample) of the worst value.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Main function at typical: worst settled-code error from the end-point line, both ranges, whole DAC with its logic | at most 0.5 | 0.009165 | LSB | tt | 0.009165 | 0.009165 | met on the schematic |
| Main function at every corner: worst settled-code error from the end-point line, both ranges, whole DAC with its logic | at most 0.5 | 0.016694 | LSB | fast_hot | 0.008236 | 0.016694 | met on the schematic |
| \|DNL\|, low range (4 uA), extracted array | at most 0.5 | 0.009304 | LSB | fast_hot | 0.005648 | 0.009304 | met on the schematic |
| \|DNL\|, high range (16 uA), extracted array | at most 0.5 | 0.017699 | LSB | fast_hot | 0.00633 | 0.017699 | met on the schematic |
| \|INL\|, low range, every sample of a fixed-seed 30-sample mismatch run, slow corner, 1.08 V, -20 C | at most 1 | 0.30705 | LSB | slow_cold sample 20 | 0.080856 | 0.30705 | met on the schematic |
| \|INL\| at most 0.5 LSB over the same 30-sample run (stretch) | at most 0.5 | 0.30705 | LSB | slow_cold sample 20 | 0.080856 | 0.30705 | met on the schematic (stretch) |
| Full-scale change as output and dump node move from 0.65 to 0.9 V, low range | at most 0.5 | 0.040414 | LSB | fast_hot | 0.011707 | 0.040414 | met on the schematic |
| Full-scale change as output and dump node move from 0.65 to 0.9 V, high range | at most 0.5 | 0.07977 | LSB | fast_hot | 0.011818 | 0.07977 | met on the schematic |
| Full-scale ratio of the high range to the low range, output at 0.75 V | at least 3.96, at most 4.04 | 3.9957 |  | slow_cold | 3.9957 | 3.999 | met on the schematic |
| Major-carry step (127 to 128 and back), high range, into 1 kOhm and 5 pF held at 0.75 V: time from the switching clock edge to within 0.5 LSB, extracted array | at most 1 | 0.0286 | us | fast_hot | 0.0119 | 0.0286 | met on the schematic |
| Supply current less the current steered to the output or the dump node, worst code, high range | at most 40 | 29.235 | uA | tt | 29.235 | 29.235 | met on the schematic |
| Worst phase margin of every feedback loop of the IP (the dump-node regulator, the bias replica loop and any other), at codes 0 and 255, both ranges, vcm 0.65 and 0.9 V | at least 45 | 67.65 | deg | fast_hot | 67.65 | 72.72 | met on the schematic |
| From the end of a 10 us supply ramp, with the reference present and the logic in reset, to the output within 0.5 LSB of its final current and the dump node within 10 mV of vcm; worst of codes 0 and 255 and of a clock that starts late | at most 100 | 36.682 | us | fast_hot | 34.263 | 36.682 | met on the schematic |
| \|Model full-scale current minus transistors'\|, low range, as a share of the transistors' | at most 1 | 3.5e-05 | % | tt | 3.5e-05 | 3.5e-05 | met on the schematic |
| \|Model full-scale current minus transistors'\|, high range, as a share of the transistors' | at most 1 | 2.6e-05 | % | tt | 2.6e-05 | 2.6e-05 | met on the schematic |
| Failures of the self-checking logic bench and of the reset test that fails on any unknown output | at most 0 | 0 |  | tt | 0 | 0 | met |
| Violations after detailed routing of the logic in the kit's stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack of the routed logic, slow and fast corners, 5% derate | at least 0 | 398.71 | ns | tt | 398.71 | 398.71 | met |
| Worst hold slack of the routed logic, slow and fast corners, 5% derate | at least 0 | 0.115 | ns | tt | 0.115 | 0.115 | met |

From `signoff run signoff/dac_array.toml` (verdict: PASS): DRC, LVS and extraction of the drawn array, and its own row on the extracted array alone.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| \|DNL\| of the extracted array alone, worst of both ranges' unit currents, every corner | at most 0.5 | 0.017699 | LSB | fast_hot | 0.006662 | 0.017699 | met |

<!-- results: end -->

Rows not met yet, and parts not built yet, would stand in `signoff/pending` with their reasons, and CI prints
that list. It is empty: every row is met at every corner and every part is built, and both configurations end
SIGNOFF PASS. The 256-code supply sweep, kept out of CI for its run time, is recorded in doc/supply_full.md. doc/datasheet.md
is the IP's user guide, with its results, mismatch spread and plots.

Every bench simulates the drawn array as its extracted netlist (capacitance only). signoff's Status column
says "on the schematic" whenever any block of the run is a schematic, as the bias, level stages, latches and
regulator are; the run's notes list those blocks, and the array is not among them. The array's own
configuration (signoff/dac_array.toml) passes DRC with zero errors and LVS (1,081 devices; the 272 dummy
devices are dropped as shorted), and its planted fault (a unit of b3 wired to MSB cell 1, in the layout
script) fails LVS. doc/layout.md describes the placement.

Mismatch, from the inl row's 30 fixed-seed samples at slow_cold in the CI run of 6e3b9e9 (extracted array):
every sample gives a figure. `make model-records` runs the real-number model through all 256 codes of both
ranges with each sample's cell currents from that run: the worst |INL| is 0.307 LSB and the worst |DNL| 0.264
LSB in the low range, 0.231 and 0.197 LSB in the high range (doc/datasheet.md gives their spread). The
range_ratio row is judged at the three corners without mismatch.

`make ratio-mismatch` (30 fixed-seed samples of the compliance bench at tt and at fast_hot, commit f211957,
extracted array) reads the range ratio between 3.9858 and 4.0072 with a sigma of 0.137 % at tt, and between
3.9873 and 4.0071 with a sigma of 0.122 % at fast_hot: three sigma is 0.41 % and 0.37 %, within the 1 % aimed
at. The full scale's sigma is 0.29 % (high range) and 0.37 % (low range) at tt.

The bias was drawn anew for low noise, supply rejection and the range ratio (doc/circuits.md). Its goals are
judged outside CI, at code 255, on the extracted array with the other blocks as schematics:

| figure | goal | result | run |
|---|---|---|---|
| noise from 1 kHz up, high / low range | at most 15 / 7 pA/sqrt(Hz) | 13.8 / 5.4 | make noise on f8b9e8b, worst of three corners, estimate from .noise |
| noise, 1 Hz to 20 Hz, high / low | at most 1 / 0.3 nA rms | 0.375 / 0.129 | same |
| noise, 1 Hz to 10 kHz, high / low | at most 2.5 / 1 nA rms | 1.20 / 0.480 | same |
| supply sensitivity, 100 Hz to 10 MHz | at most 0.1 LSB/mV | 0.082 (low range, slow_cold) | make psrr on f8b9e8b, three corners |
| 10 mV, 30 us supply dip | at most 1 LSB | 0.62 (low range, slow_cold) | same |
| range ratio without mismatch, corners and crossings | within 0.25 % | -0.11 % to -0.02 % | CI run of 6e3b9e9; crossings (doc/crossings.md) |
| range ratio over mismatch, three sigma | within 1 % | 0.41 % (tt), 0.37 % (fast_hot) | make ratio-mismatch on f211957 |
| start-up and range change to 0.5 LSB | at most 40 us | 36.7 us; 12.7 us | CI run of 6e3b9e9 (t_ready_us, range_settle_us) |
| worst phase margin | at least 55 deg | 67.65 deg | CI run of 6e3b9e9 |
| supply current less the steered current | at most 30 uA | 29.2 uA | CI run of 6e3b9e9 |

At the former bias the same figures were 77 and 23 pA/sqrt(Hz) at 1 kHz, 1.3 and 4.0 LSB/mV, a range ratio
0.52 % low and 81 us of start-up (design review B1, R3 and R5). At ss, 1.08 V, 85 C, a crossing, the psrr bench
reads 0.044 and 0.065 LSB/mV (hand run, design review B6).

The figures above are from a CI run (`.ci/run` in a clean clone of commit 00e977c, empty HOME, under
`taskset -c 0,1`: two cores, with the rest of the machine idle). It took 69.5 minutes and 137.5 CPU-minutes
of user time, and ended SIGNOFF PASS for both configurations with every row met, the four planted faults
caught and the 250 measurement tests passed. The same run of 78fa35c, with other runs loading the machine's
other cores, took 76.8 minutes and 151.3 CPU-minutes. Before the cuts of doc/benches.md (the linearity
samples in the low range alone, 4 us static-code holds, KLU in the loop bench, xtrtol=7 with 200 ns steps in
the top and supply benches), the two-core run of cf6a9bb took 101.5 minutes and 197.5 CPU-minutes. **CI is
not yet within its budget of 120 CPU-minutes** (design review P4); the two-core wall time is within 75
minutes on an idle machine, with little margin. The top bench takes the largest share, a part of it for its
low half at tt, which stops at xtrtol=7 and reruns (doc/failures.md, 55).

CPU time of each bench's runs in the CI run of 00e977c, as each deck prints it through tools/ngspice_cpu.sh
(`python3 tools/bench_times.py without=logic,flow build/signoff/duidac/spec README.md` writes the table). The
logic bench (Icarus) and the flow bench (OpenROAD) run no ngspice. A stopped top half's time is counted with
its rerun.

<!-- times: begin -->

| bench | runs | CPU minutes a run | CPU minutes in all |
|---|---|---|---|
| compliance | 3 | fast_hot 0.7; slow_cold 0.8; tt 0.6 | 2.1 |
| flow | 1 | no ngspice run | |
| linearity | 33 | fast_hot 0.9; slow_cold 1.2; tt 0.9; 30 samples 0.5 to 0.7 | 21.2 |
| logic | 1 | no ngspice run | |
| loop | 3 | fast_hot 3.6; slow_cold 3.6; tt 3.2 | 10.4 |
| model | 1 | tt 2.0 | 2.0 |
| settle | 3 | fast_hot 1.7; slow_cold 1.6; tt 1.6 | 4.9 |
| startup | 3 | fast_hot 4.2; slow_cold 5.4; tt 5.2 | 14.8 |
| supply | 1 | tt 9.2 | 9.2 |
| top | 3 | fast_hot 15.7; slow_cold 17.4; tt 29.4 | 62.6 |
| all | 50 | | 127.1 |

<!-- times: end -->

## Use

Two commands do all the set-up on a fresh machine of this kind (ngspice 45, Icarus Verilog, KLayout, OpenROAD
and Yosys with OpenROAD-flow-scripts under FLOW_HOME, the IHP SG13G2 kit under PDK_ROOT, and `signoff`):

- `make sim` runs the whole DAC with its logic at typical (the top bench), shows each half's code entries as
  they reach the logic, and prints its table (about half an hour of CPU at tt in the CI runs of 78fa35c and 00e977c: two ngspice runs side by side and one rerun).
- `make check` builds the logic's co-simulation and the drawn array's GDS (`make layout`), then runs the
  measurement code's tests beside `signoff run` on every configuration in signoff/, and prints signoff/pending.

`signoff` is the project's sign-off command, a tool the project needs (installed on the machine, not in this
repository). Its last line is its verdict: only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all that
failed stands on the pending list.

## Reset and range changes

rst_n is asynchronous: every cell goes to the dump side at once, and the output is within 0.5 LSB of code 0
0.036 to 0.038 us after rst_n falls (reset_to_zero_us, startup bench, CI run of 6e3b9e9, extracted array).
After release the DAC is at code 0 in the low range. A range change, after reset or at any clock edge, moves
the bias's gate line: allow the 9.2 to 12.7 us of range_settle_us (top bench, same run) before you rely on
codes in the new range. rngq changes the bias at the
rising clock edge, half a period before the cells take the code registered with it.

## Files

- `spice/`: one block a file, hand-written SPICE with the reason for each size beside the device: dac_bias,
  dac_array, dac_latch, dac_lvl, dac_reg; duidac_core.sp is the analog top (included by the benches).
- `layout/dac_array.py`: the array drawn from the kit's PCells in common centroid with a ring of dummies
  (`make layout` writes build/layout/dac_array.gds); layout/plot_layout.py draws doc/plots/dac_array_layout.png
  (`make layout-png`). doc/layout.md explains the placement. Every bench simulates the array's extracted
  netlist (capacitance only).
- `rtl/duidac_logic.sv`: input register, reset, range retiming, thermometer decoder.
- `rtl/duidac_model.sv`: the real-number model of the analog core (doc/circuits.md). Its parameters come from a
  block run at the corner of the run (tools/model_params.py), and the model bench (benches/model.sh) compares
  its full scale with a whole-DAC transistor run. `make model-records` runs it through all 256 codes in both
  ranges for each of 30 mismatch samples of the linearity bench, run in both ranges for it (CI's samples run
  the low range alone).
- `flow/`: the logic through the kit's stock OpenROAD flow (config.mk, constraint.sdc, flow.tcl, report.tcl);
  `make flow` runs it into build/flow, and the flow bench (benches/flow.sh) also times the routed design at the
  slow and fast Liberty corners with 5 % derates (doc/flow.md).
- `tb/`: the logic's self-checking testbench around the model (duidac_tb.sv), the reset test that fails on any
  unknown output (duidac_reset_tb.sv), the model's own runs for the model bench and model-records (duidac_model_tb.sv), and the logic and model pair that they all include (duidac_pair.svh);
  `make logic` runs the first two (benches/logic.sh).
- `benches/`: plain ngspice decks, one a bench. The top and supply benches are two decks each (top_high.sp and
  top_low.sp, supply_a.sp and supply_b.sp) with the set-up they share in whole_dac.inc; benches/halves.sh runs
  a bench's two halves side by side and reruns a half that stops. benches/linearity.sh runs the linearity
  bench. The linearity bench and the array bench (the drawn array alone, fed by
  the IP's bias, level stages and regulator) share their static code states in static_codes.inc. `benches/cosim/`: the logic's co-simulation (d_cosim with Icarus) and the
  code sequences.
- `tools/`: measurement code (INL and DNL, main-function error, settling, per-code supply average, phase margin,
  supply rejection, the model's parameters and comparison, the logic bench's failures) with its tests
  (`make test`).
- `signoff/`: duidac.toml (kind models), the locked duidac.limits.toml, dac_array.toml (kind analog: DRC, LVS,
  extraction and the array bench on the drawn array) with the locked dac_array.limits.toml, and pending.
- `crossings/duidac.toml`: the block benches at the six corner crossings (`make crossings`, outside CI).
- `make psrr`: supply rejection at the three corners (benches/psrr.sp, tools/psrr.py; outside CI, since no row
  of the specification holds it; design review R5).
- `make noise`: the output current's noise at code 255 in both ranges at the three corners (benches/noise.sp,
  tools/noise.py; a .noise estimate with the reference current noiseless, outside CI, since no row of the
  specification holds it).
- `make ratio-mismatch`: the range ratio and both full scales over 30 mismatch samples at tt and at fast_hot
  (outside CI; design review R3).
- `doc/`: datasheet.md (the user guide, with plots in doc/plots/ from tools/plot_datasheet.py, `make plots`, and
  tables from tools/datasheet_tables.py, `make datasheet-tables`; the noise and supply-rejection ones from
  `make noise-plots` and `make noise-tables`), circuits.md (how each block works), flow.md, benches.md (what each bench runs), design_review.rst (the
  review's findings and the runs that cover them), failures.md, layout.md, supply_full.md, crossings.md.
