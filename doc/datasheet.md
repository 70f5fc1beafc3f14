# duidac datasheet

duidac is an 8-bit current-steering sink DAC for IHP SG13G2 (sg13_lv MOS). It cancels ambient light at the
transimpedance input of a PPG front end: you set a code, and the DAC sinks that many LSBs of current from the
TIA's input node. Two full-scale ranges are provided, 4 uA (rng = 0) and 16 uA (rng = 1). The IP runs from a
1.2 V rail and is specified from 1.08 to 1.32 V and from -20 to 85 C.

Every weight of the array is a count of one drawn unit source, so that all weights track each other in
threshold, Early voltage, temperature and process. The four MSBs steer 15 thermometer cells of 16 units, and
the four LSBs steer binary cells of 8, 4, 2 and 1 units. Every unit is always on and is only steered, either to
the output or to an internal dump node. A regulator holds the dump node at the TIA's common-mode voltage, so
that each cell sees the same drain voltage whichever way it is switched.

The IP contains these blocks:

| Block | Source | What it does |
|---|---|---|
| duidac_logic | rtl/duidac_logic.sv | input register for code and rng, asynchronous reset, 4-to-15 thermometer decoder |
| dac_latch (x19) | spice/dac_latch.sp | retiming flip-flops that sample on the falling clock edge, cleared by rst_n |
| dac_lvl (x19) | spice/dac_lvl.sp | switch drivers with the reduced swing 0 to vdrvh |
| dac_array | spice/dac_array.sp, layout/dac_array.py | 15 x 16 + 8 + 4 + 2 + 1 unit sources with cascodes and switch pairs, drawn in common centroid |
| dac_bias | spice/dac_bias.sp | range-switched mirror from iref, replica loop for the gate line, cascode bias, vdrvh |
| dac_reg | spice/dac_reg.sp | five-transistor OTA and PMOS pass that hold the dump node at vcm |

## Pins

The pins are those of the analog top (duidac_core in spice/duidac_core.sp) with duidac_logic in front of it.

| Name | Direction | Level or range | Function |
|---|---|---|---|
| vdd | supply | 1.08 to 1.32 V | supply of the analog blocks; the logic runs at the same voltage |
| vss | ground | 0 V | ground |
| iref | current input | 1 uA into the pin | reference current; both ranges are scaled from it |
| vcm | input | 0.65 to 0.9 V | TIA common-mode voltage; the dump node is regulated to it |
| rng | logic input | 0 or vdd | range select: 0 for 4 uA, 1 for 16 uA; registered on the rising clk edge |
| clk | logic input | 1 MHz, 0 to vdd | rising edge registers code and rng, falling edge passes the cells to the array |
| rst_n | logic input | 0 or vdd, active low | asynchronous reset to code 0 in the low range |
| code[7:0] | logic input | 0 to 255 | output current in LSBs; registered on the rising clk edge |
| iout | current output (sink) | 0 to full scale, pin at 0.65 to 0.9 V | sinks the code's current from the TIA input |

The dump side has no pin. The current of every unit that is not steered to iout flows into the dump node,
which dac_reg sources from vdd through its PMOS pass device (up to the full 16 uA). This current therefore
appears in the supply current. Between duidac_logic and duidac_core run t[15:1], b[3:0] and rngq, the
registered range select, which drives the core's rng port.

## Operating conditions

| Parameter | Min | Typical | Max | Unit | Note |
|---|---|---|---|---|---|
| Supply vdd | 1.08 | 1.2 | 1.32 | V | |
| Temperature | -20 | 27 | 85 | C | |
| Reference current into iref | | 1 | | uA | from a high-impedance (cascoded) source |
| vcm | 0.65 | 0.75 | 0.9 | V | benches drive it through 1 kOhm |
| Voltage at iout | 0.65 | 0.75 | 0.9 | V | the TIA's virtual ground, which follows vcm |
| Clock frequency | | 1 | | MHz | benches use 1 ns edges through 1 kOhm |
| Load at iout | | 1 kOhm and 5 pF | | | the TIA input of the benches |

The sign-off corners are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -20 C, wcs passives) and fast_hot (ff,
1.32 V, 85 C, bcs passives), as signoff/duidac.limits.toml gives them.

## Using the DAC

### Codes and latency

The output current is code x LSB above the code-0 current, with the LSB taken from the end points
(LSB = (I(255) - I(0)) / 255). The nominal LSB is 15.625 nA in the low range and 62.5 nA in the high range, so code
255 sinks 3.98 uA or 15.94 uA. In the CI run of 6e3b9e9, the linearity bench (extracted array, other blocks
schematic) reads 3.974 uA and 15.888 uA at code 255 at tt, 3.955 and 15.802 uA at slow_cold and 3.931 and
15.721 uA at fast_hot, with the nominal 1 uA reference.

A code and its range are registered on the rising edge of clk. The retiming flip-flops take the decoded cells
on the falling edge that follows, so the output moves half a clock period (0.5 us at 1 MHz) after the rising
edge. Any decoder glitch after the rising edge is therefore kept away from the array. The time that the output
then needs to settle within 0.5 LSB is the settle row of the results table (a major-carry step into the TIA
load).

### Ranges

Choose the low range whenever the ambient current stays below 4 uA, because its LSB is four times finer. Use
the high range for up to 16 uA.

The range changes at the rising clock edge that registers rng, half a period before the cells take the code
registered with it. A range change moves the gate line of the whole array, which then takes 9.2 to 12.7 us to
settle (range_settle_us of the top bench, CI run of 6e3b9e9, extracted array, other blocks schematic). You
must allow that time before you rely on codes in the new range.

### Reset and start-up

rst_n is asynchronous. When it falls, every cell goes to the dump side at once, and the output is within
0.5 LSB of code 0 after 0.036 to 0.038 us (reset_to_zero_us of the startup bench, CI run of 6e3b9e9, extracted
array, other blocks schematic). After release the DAC is at code 0 in the low range. If you were in the high
range before the reset, set rng again and allow the range change's settling time.

At power-up, keep rst_n low while the supply ramps, with iref present, as the startup bench does. The startup
row of the results table gives the time from the end of a 10 us supply ramp until the output is within 0.5 LSB
of its final current and the dump node within 10 mV of vcm. That time covers codes 0 and 255 in the high range
and a clock that starts 20 us late, so it includes the range change from the reset state. Every branch of the
bias hangs on iref (spice/dac_bias.sp), so the output cannot come up before the reference does.

## Results

The table below is written by tools/datasheet_tables.py from the run's files. Every row of the specification
is listed. A row whose bench is not built yet reads "not measured".

<!-- results: begin -->

From the CI run of 6e3b9e9: `signoff run signoff/duidac.toml` (verdict PASS) and `signoff run signoff/dac_array.toml` (verdict PASS). Where gives the corner (and mismatch sample) of the worst figure. Source says whether the figure comes from the model, the schematic or the extracted layout, or from the logic's own tools.

| Row | Limit | Worst | Unit | Where | Source | Status |
|---|---|---|---|---|---|---|
| Main function at typical: worst settled-code error from the end-point line, both ranges, whole DAC with its logic | at most 0.5 | 0.009148 | LSB | tt | extracted array, other blocks schematic | met |
| Main function at every corner: worst settled-code error from the end-point line, both ranges, whole DAC with its logic | at most 0.5 | 0.016667 | LSB | fast_hot | extracted array, other blocks schematic | met |
| \|DNL\|, low range (4 uA), extracted array | at most 0.5 | 0.009308 | LSB | fast_hot | extracted array, other blocks schematic | met |
| \|DNL\|, high range (16 uA), extracted array | at most 0.5 | 0.017702 | LSB | fast_hot | extracted array, other blocks schematic | met |
| \|INL\|, low range, every sample of a fixed-seed 30-sample mismatch run, slow corner, 1.08 V, -20 C | at most 1 | 0.307032 | LSB | slow_cold sample 20 | extracted array, other blocks schematic | met |
| \|INL\| at most 0.5 LSB over the same 30-sample run (stretch) | at most 0.5 | 0.307032 | LSB | slow_cold sample 20 | extracted array, other blocks schematic | met (stretch, gates nothing) |
| Full-scale change as output and dump node move from 0.65 to 0.9 V, low range | at most 0.5 | 0.040414 | LSB | fast_hot | extracted array, other blocks schematic | met |
| Full-scale change as output and dump node move from 0.65 to 0.9 V, high range | at most 0.5 | 0.07977 | LSB | fast_hot | extracted array, other blocks schematic | met |
| Full-scale ratio of the high range to the low range, output at 0.75 V | at least 3.96, at most 4.04 | 3.995745 |  | slow_cold | extracted array, other blocks schematic | met |
| Major-carry step (127 to 128 and back), high range, into 1 kOhm and 5 pF held at 0.75 V: time from the switching clock edge to within 0.5 LSB, extracted array | at most 1 | 0.0286 | us | fast_hot | extracted array, other blocks schematic | met |
| Supply current less the current steered to the output or the dump node, worst code, high range | at most 40 | 29.2351 | uA | tt | extracted array, other blocks schematic | met |
| Worst phase margin of every feedback loop of the IP (the dump-node regulator, the bias replica loop and any other), at codes 0 and 255, both ranges, vcm 0.65 and 0.9 V | at least 45 | 67.65 | deg | fast_hot | extracted array, other blocks schematic | met |
| From the end of a 10 us supply ramp, with the reference present and the logic in reset, to the output within 0.5 LSB of its final current and the dump node within 10 mV of vcm; worst of codes 0 and 255 and of a clock that starts late | at most 100 | 36.682 | us | fast_hot | extracted array, other blocks schematic | met |
| \|Model full-scale current minus transistors'\|, low range, as a share of the transistors' | at most 1 | 2.8e-05 | % | tt | model in Icarus against the whole DAC (extracted array, other blocks schematic) | met |
| \|Model full-scale current minus transistors'\|, high range, as a share of the transistors' | at most 1 | 1.5e-05 | % | tt | model in Icarus against the whole DAC (extracted array, other blocks schematic) | met |
| Failures of the self-checking logic bench and of the reset test that fails on any unknown output | at most 0 | 0.0 |  | tt | logic (RTL) in Icarus | met |
| Violations after detailed routing of the logic in the kit's stock OpenROAD flow | at most 0 | 0.0 |  | tt | routed logic, OpenROAD | met |
| Worst setup slack of the routed logic, slow and fast corners, 5% derate | at least 0 | 398.7146 | ns | tt | routed logic, OpenROAD | met |
| Worst hold slack of the routed logic, slow and fast corners, 5% derate | at least 0 | 0.115 | ns | tt | routed logic, OpenROAD | met |
| \|DNL\| of the extracted array alone, worst of both ranges' unit currents, every corner | at most 0.5 | 0.017702 | LSB | fast_hot | extracted layout | met |

The drawn array's checks in the same run (signoff/dac_array.toml):

| Check | Status | Result |
|---|---|---|
| DRC | pass | no violation |
| LVS | pass | 1081 devices and 43 ports match |
| Extraction | pass | 6753 fF and 0 resistors of wiring in build/signoff/dac_array/netlists/dac_array.spice |

<!-- results: end -->

## Mismatch

The inl row above is judged on each of 30 fixed-seed mismatch samples at slow_cold. The model takes each
sample's cell currents from that bench and runs all 256 codes in both ranges, which gives the INL
and DNL spread below.

<!-- mismatch: begin -->

From the model (rtl/duidac_model.sv in Icarus) through all 256 codes of both ranges, with the cell currents of each of the 30 mismatch samples at slow_cold of the linearity bench in the CI run of 6e3b9e9 (extracted array, other blocks schematic). `make model-records` writes these figures.

| Range | Figure | Worst (LSB) | Worst sample | Mean of the samples' worst (LSB) | Sigma of the samples' worst (LSB) |
|---|---|---|---|---|---|
| low (4 uA) | \|INL\| | 0.307 | 20 | 0.177 | 0.058 |
| low (4 uA) | \|DNL\| | 0.264 | 8 | 0.140 | 0.043 |
| high (16 uA) | \|INL\| | 0.231 | 20 | 0.128 | 0.043 |
| high (16 uA) | \|DNL\| | 0.197 | 8 | 0.100 | 0.032 |

<!-- mismatch: end -->

The range ratio is judged at the three corners without mismatch. Over mismatch, `make ratio-mismatch` (30
fixed-seed samples of the compliance bench at tt and at fast_hot, commit f211957, extracted array, other blocks
schematic) gives the spread below. The ratio of the two full scales is a count of identical PMOS feed units
(8 to 2), so it holds much tighter than either full scale.

| Corner | Range ratio, least to greatest | Ratio sigma | Full-scale sigma, high range | Full-scale sigma, low range |
|---|---|---|---|---|
| tt | 3.9858 to 4.0072 | 0.137 % | 0.29 % | 0.37 % |
| fast_hot | 3.9873 to 4.0071 | 0.122 % | 0.25 % | 0.32 % |

Three sigma of the ratio is 0.41 % (tt) and 0.37 % (fast_hot), and every sample lies within 0.36 % of 4.

## Noise and supply rejection

No row of the specification holds the output noise or the supply rejection, so these figures are not part of
CI. `make noise` and `make psrr` run them at code 255 in both ranges at the three sign-off corners. The goals
of the design are an output noise density of at most 15 pA/sqrt(Hz) in the high range and 7 pA/sqrt(Hz) in
the low range from 1 kHz up (design review B1), a supply sensitivity of at most 0.1 LSB per mV (design review
R5), and an output error within 1 LSB during a 10 mV supply dip.

The noise is the density of the current that the DAC sinks from the TIA input, so it adds in power to the
TIA's own input noise. The table gives it at four frequencies, its largest value from 1 kHz up, and its rms
from 1 to 20 Hz (the pulse band of a PPG) and from 1 Hz to 10 kHz. The figures are a .noise estimate in which
the reference current is noiseless. Every range is scaled from iref, so the noise of your reference reaches
the output 16 times over in the high range and 4 times over in the low range, and adds in power to the figures
below. A reference of 1 pA/sqrt(Hz), for example, adds 16 pA/sqrt(Hz) in the high range. Your reference must
therefore be quieter than the table's figures divided by 16 (high range) or 4 (low range) if the DAC's own
noise is to dominate.

<!-- noise: begin -->

From make noise on commit f8b9e8b (extracted array, other blocks schematic), at code 255: estimate from .noise, reference current noiseless. Each figure is the worst of vcm 0.65, 0.75 and 0.9 V. Densities are in pA/sqrt(Hz) and rms values in nA.

| Corner | Range | 10 Hz | 1 kHz | 10 kHz | 100 kHz | Largest from 1 kHz | rms 1 to 20 Hz | rms 1 Hz to 10 kHz |
|---|---|---|---|---|---|---|---|---|
| tt | high (16 uA) | 65.9 | 12 | 10.5 | 13.7 | 13.7 | 0.359 | 1.19 |
| tt | low (4 uA) | 22.8 | 4.8 | 4.37 | 5.41 | 5.41 | 0.124 | 0.479 |
| slow_cold | high (16 uA) | 68.7 | 11.9 | 10.2 | 12.6 | 12.6 | 0.375 | 1.18 |
| slow_cold | low (4 uA) | 23.8 | 4.75 | 4.27 | 5.29 | 5.3 | 0.129 | 0.473 |
| fast_hot | high (16 uA) | 62.1 | 12 | 10.7 | 13.4 | 13.8 | 0.338 | 1.2 |
| fast_hot | low (4 uA) | 21.6 | 4.82 | 4.43 | 4.44 | 4.82 | 0.118 | 0.48 |

<!-- noise: end -->

![Output current noise density](plots/noise.png)

Output current noise density against frequency in both ranges at the three corners, each at the vcm with
the largest density at 1 kHz. The dashed lines are the goals from 1 kHz up. The dotted lines are the array's
own floor, sqrt(2 q I_FS) of the range's full-scale current.

The supply sensitivity is the change of the output current per mV of ripple on vdd, in LSB. A ripple of
2 mV at a frequency where the table reads 0.05 LSB per mV, for example, moves the output by 0.1 LSB. The dip
is a 10 mV step down of the supply for 30 us, and the table gives the output's largest error during it and
after it. The bench feeds iref from a supply of its own that does not move. If your reference follows vdd,
its change reaches the output 16 or 4 times over in the same way as its noise does.

<!-- psrr: begin -->

From make psrr on commit f8b9e8b (extracted array, other blocks schematic), at code 255 with the supply driven through 1 Ohm. The sensitivity is the change of the output current per mV of supply, swept from 100 Hz to 10 MHz. The dip peak is the largest output error during and after a 10 mV, 30 us dip of the supply.

| Corner | Range | Worst (LSB/mV) | At | At 100 Hz (LSB/mV) | Dip peak (LSB) |
|---|---|---|---|---|---|
| tt | high (16 uA) | 0.0489 | 100 kHz | 0.00975 | 0.369 |
| tt | low (4 uA) | 0.0667 | 10 MHz | 0.00944 | 0.482 |
| slow_cold | high (16 uA) | 0.0578 | 100 kHz | 0.0149 | 0.459 |
| slow_cold | low (4 uA) | 0.0819 | 126 kHz | 0.0135 | 0.622 |
| fast_hot | high (16 uA) | 0.0387 | 79.4 kHz | 0.00791 | 0.289 |
| fast_hot | low (4 uA) | 0.0639 | 10 MHz | 0.00723 | 0.347 |

<!-- psrr: end -->

![Supply sensitivity and supply dip](plots/psrr.png)

Top: the output current's change per mV of supply from 100 Hz to 10 MHz, in both ranges at the three
corners, with the 0.1 LSB per mV goal. Bottom: the output's error during the 10 mV dip at tt in both ranges,
with the 1 LSB goal.

## Plots

Every plot below except the layout picture and the noise and supply-rejection plots above is from the CI run of 6e3b9e9, with the array as its extracted
layout (capacitance only) and the other blocks as schematics with estimated wire loads. The footer of each
plot names its bench.

![INL against code](plots/inl.png)

INL against code in both ranges. The black line is the linearity bench at tt without mismatch. The grey lines
are the model with the cells of each of the 30 slow_cold mismatch samples, and the orange line is the sample
with the largest |INL|.

![DNL against code](plots/dnl.png)

DNL against code, drawn in the same way. The largest steps sit at the major carries, where a thermometer cell
replaces the binary cells.

![Full-scale change against output voltage](plots/compliance.png)

Full-scale current (code 255) against the voltage at iout and the dump node, as the change in LSB from its
value at 0.75 V, for both ranges at the three corners (compliance bench).

![Major-carry step](plots/settle.png)

Output current around the switching (falling) clock edge for the steps from 127 to 128 and back in the high
range, into 1 kOhm and 5 pF at 0.75 V, with the 0.5 LSB band (settle bench, logic in Icarus).

![Start-up](plots/startup.png)

Supply and output current over each of the startup bench's power cycles at tt, aligned at the start of the
supply ramp. The first cycle ends at code 0, the second at code 255, and in the third the clock starts 20 us
late. The dotted lines mark where each case is ready.

![Loop gains](plots/loops.png)

Magnitude and phase of the loop gain T of the dump-node regulator, the bias replica loop and the vdrvh buffer
at tt, each in its worst-margin condition (code, range and vcm in the legend). The dots mark the unity-gain
crossings.

![dac_array layout](plots/dac_array_layout.png)

The drawn unit-cell array, units coloured by cell (`make layout-png`). doc/layout.md describes the placement.

## Real-number model

rtl/duidac_model.sv is a SystemVerilog model of the analog top with real-valued supply, iref, vcm and iout.
It takes t[15:1], b[3:0] and rngq from duidac_logic, as duidac_core does. The model contains:

- each range's unit current, each cell's own error against its count of units and the code-0 current;
- the output scaled by iref against the reference current of the run that gave the parameters;
- the falling-edge retiming of the cells and the asynchronous reset to the dump side;
- the range change as a first-order settling of the bias (TAU_US = 1.78 us), updated every STEP_NS (100 ns);
- an output of NaN while a cell or rng is unknown, and a warning when vdd - vss or vcm leaves its range.

It does not model the output's dependence on its voltage, the settling and glitch of a code step, start-up or
the supply current.

The parameters come from a block run of the cells: the bench steps through the same states as the linearity
bench, and tools/model_params.py writes the parameter file (unit_low, unit_high, zero_low, zero_high, iref,
and err_low K and err_high K for the 19 cells). benches/model.sh makes that block run and a whole-DAC run with
its logic side by side, and compares the model's full scale with the transistors' (rows model_low and
model_high of the results table).

To use the model in a system simulation, instantiate duidac_logic and duidac_model, connect the model's rng
to rngq, and give the parameter file as the PARAMS parameter or as the plusarg +duidac_params=FILE. Without a
file the model uses the nominal currents (4 uA / 255 and 16 uA / 255 a unit, no cell errors).
tb/duidac_pair.svh, which tb/duidac_model_tb.sv includes, shows the connection:

```systemverilog
duidac_logic u_logic (.clk, .rst_n, .rng, .code, .t, .b, .rngq);
duidac_model u_model (.vdd, .vss, .iref, .vcm, .rng(rngq), .clk, .rst_n, .t, .b, .iout);
```

## Logic testbench and reset test

tb/duidac_tb.sv checks duidac_logic and the model together in Icarus (`make logic`, and the logic bench of
sign-off). It runs every code in both ranges, changes the range mid-sequence and resets at 24 points drawn
from a fixed seed, some within half a period and some across clock edges. Its own reference predicts t, b,
rngq and iout three times a period. tb/duidac_reset_tb.sv starts from power-up with every register unknown,
resets with the clock stopped low, stopped high and running, with code and rng known and unknown, and fails
on any unknown output of the logic and on an unknown or NaN iout of the model. The row logic_bench counts
the failures of both.

## Regenerating the tables and plots

From a clone in which `.ci/run` (or `make check`) has run, with its path in RUN:

```
make model-records RECORDS_RUN=RUN/build/signoff/duidac/spec/linearity
make plots RUN=RUN RUN_NAME="CI run of COMMIT"
make datasheet-tables RUN=RUN RUN_NAME="CI run of COMMIT"
```

The noise and supply-rejection plots and tables come from the runs that `make noise` and `make psrr` leave in
build/noise and build/psrr of the same clone:

```
make noise-plots NOISE_RUN="make noise on commit COMMIT" PSRR_RUN="make psrr on commit COMMIT"
make noise-tables NOISE_RUN="make noise on commit COMMIT" PSRR_RUN="make psrr on commit COMMIT"
```

tools/plot_datasheet.py installs matplotlib into build/pylib when it is missing. Both tools refuse model
records that were not made from the run in RUN. A run that is not named is left out, and its plot and table
stay as they are.
