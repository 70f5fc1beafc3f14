# duidac benches

Every bench in benches/ is a plain ngspice deck, or a short command that runs decks side by side, and each
is run by `signoff` at the corner that it hands the deck. The measurement code in tools/ reads what a deck
writes and prints the figures. Every bench feeds its signals through a source impedance (the supply through
1 Ohm, iref as 1 uA from its own supply with 10 GOhm beside it, rng, vcm and the clock through 1 kOhm) and
loads the output with the TIA's input, 1 kOhm (and 5 pF in the clocked benches) to a source at 0.75 V.
Output currents are read through zero-volt sources in series.

## Co-simulation of the logic

The clocked benches run duidac_logic in Icarus under ngspice's d_cosim (benches/cosim/logic_drive.inc and
duidac_stim.sv). clk and rst_n enter through a kit buffer (sg13g2_buf_1) and an adc_bridge at vdd/2. The
outputs t15 to t1, b3 to b0 and rngq leave through dac_bridges with 2 ns ramps and kit buffers supplied from
the vdd pin, with an estimated route load of 20 fF each. The logic registers on the rising edge of clk, its
outputs change about 3 ns later, and the analog latches resample them on the falling edge.

Each bench has its own code file, benches/cosim/NAME.hex, compiled into build/cosim/NAME.vvp (mk/cosim.mk).
The file holds one entry a line, three hex digits, with bit 8 for rng (1 = high range) and bits 7 to 0 for
the code (for example 07F is code 127 in the low range and 1FF code 255 in the high range). Blank lines and
// comments are allowed, and a file holds at most 4096 entries. While rst_n is low the sequencer offers
entry 0. On each rising edge after reset the logic registers the entry on offer and the next one is offered,
and after the last entry the last value is held. Entry i therefore sits in the logic's register from rising
edge i+1 after the release of rst_n, and in the analog latches from the falling edge that follows. A missing
or empty file, a line that is not one hex word and a word above 1FF stop the simulation. Under d_cosim that
stops Icarus but not ngspice, so each build also runs the .vvp once alone with +check_codes, and the build
fails there. ngspice lowers the case of the .vvp's path, so code files have lower-case names.

The sequencer prints each entry as it reaches the logic, flushed at once, so that a bench's log shows how far
it has run (`duidac_stim: entry 12 of 36 (11f) at 91.002 us`). `make sim` prints these lines from both halves
of the top bench while they run (tools/progress.py), then the table.

## Loop bench (loop.sp)

The loop bench takes eight operating points: codes 0 and 255, both ranges, and vcm of 0.65 and 0.9 V, changed
with alter. At each it prints one operating point (dump error from vcm, replica top r, vdrvh, output current)
and makes four AC runs from 10 Hz to 10 GHz at 40 points a decade:

| run | loop and injection |
|---|---|
| reg_v | regulator, voltage injection at its break Vlb (dump to the OTA input gate dump_s) |
| reg_i | regulator, 1 A (ac) of current injected into dump through the port, with Vlb at ac 0; tools/loops.py combines the two (Tian), exact for the bilateral break |
| bias | bias replica loop, voltage injection at Vlb (r to the follower gate r_s) |
| buf | vdrvh buffer, voltage injection at Vlbd (vdrvh to the OTA feedback gate vdrvh_s) |

Node r is internal, so the bias loop has no current injection. Its error is the ratio of the follower's gate
admittance to r's (23 pF in the low range, 66 pF in the high), which tools/loops.py estimates from the probe current and prints. The vdrvh buffer
(vdrvh carries 20 pF) is treated the same way. Each AC result goes to its own file NAME_CONDITION.dat in the
run folder (wrdata, f re im for each vector). The 19 level stages are driven from static code levels through
1 kOhm each, since the analog latches have no defined DC state.

## Settle bench (settle.sp)

duidac_core runs with its logic, set up as in the top bench (benches/whole_dac.inc), with clock pulses of
500 ns and 1 ns edges, and rst_n low until 1.5 us. The codes (benches/cosim/settle.hex) are:

| entries | codes | timing |
|---|---|---|
| 0 | 127, high range | registered at 2 us; the clock then stops until 80 us, so the bias settles from the reset state (low range) |
| 1, 2 | 128, 127 | one pulse every 3 us from 80 us: the two major-carry steps are taken at the falling edges at 80.5 and 83.5 us |
| 3, 4 | 255, 0 | at 86.5 and 89.5 us, for the end-point LSB |

Each code holds 3 us with the clock stopped between pulses, since a running 1 MHz clock would triple the run's
cost, and the clock edges that change no code show under 0.02 LSB in the load current. The output is read as
the current in the 1 kOhm load (Vrl in series), the classic settling of a DAC into its load. The pin current
carries a sub-ns clock feedthrough of about one LSB at every clock edge, which the 5 pF takes before it
reaches the 1 kOhm. tools/settling.py takes, for each step, the time from the switching (falling) edge at the
clk pin's mid-swing until the load current stays within 0.5 LSB of its value 20 ns before the code next
changes, and prints the worst as t_settle_us.

## Startup bench (startup.sp)

The bench makes three power cycles 150 us apart, then a reset during operation. rst_n is low until 2 us
after each 10 us supply ramp, and falls again while the supply is off.

| case | start | clock and code |
|---|---|---|
| 1 | 0 us | one clock pulse 3 us after the ramp, code 0, high range |
| 2 | 150 us | two pulses 3 and 4 us after the ramp, code 255 |
| 3 | 300 us | two pulses 23 and 24 us after the ramp (a clock that starts 20 us late), code 255 |
| reset | 420 us | rst_n low for 2 us with code 255 running in the high range |

tools/startup.py prints t_ready_us, the worst case's time from the end of its ramp until the output stays
within 0.5 LSB of its final value and the dump node within 10 mV of vcm, and reset_to_zero_us, the time from
rst_n falling until the output stays within 0.5 LSB of code 0. The output is read as the current in the
1 kOhm load. The range is low from reset until the first clock edge, and the latches hold every cell on the
dump side until the first falling edge. startup_nodes.dat keeps the pin current, vbn and vdrvh for inspection,
and no tool reads it.

## Psrr bench (psrr.sp, make psrr)

The analog core (duidac_an) sits at code 255 with the reference current clean and the supply carrying the
disturbance. Code 255 is held as the latches hold it: every q from the supply node through 1 kOhm (a latch
output follows its supply) and every qb to vss through 1 kOhm. The bench runs the high range, then the low
(alter):

- AC: 1 V on Vsup, 100 Hz to 10 MHz at 20 points a decade, i(vio) in A per V of supply, to psrr_ac_RANGE.dat;
- transient: the supply dips by 10 mV for 30 us (1 us edges) from 20 us, run to 100 us, i(vio) to
  psrr_dip_RANGE.dat.

The operating point's output current is printed (op_iout_RANGE_ua) for tools/psrr.py, which takes the LSB as
that current / 255 and checks that the output is within 10 % of the range's full scale before it judges
anything.

## Noise bench (noise.sp, make noise)

The analog core (duidac_an) sits at code 255 with the loop bench's sources, loads, starting guess and
noopiter. Every q is held high and every qb low through 1 kOhm, and the TIA input is 1 kOhm to a source at vcm.
Every resistor of the bench has noisy=0, and the reference current into iref is an ideal, noiseless source, so
the figures are the IP's own noise. In use, the reference's own noise reaches the output multiplied by the
mirror chain (16 in the high range, 4 in the low) and adds to these figures in power. The output current's noise
is read as the noise voltage across the noiseless 1 kOhm (node iom, between the ammeter and the resistor,
against the TIA source), and tools/noise.py divides it by 1 kOhm. The deck runs without KLU, because KLU
breaks .noise.

The bench runs the high range, then the low, each at vcm of 0.75 V (the output voltage of the bias's noise
figures), 0.65 V and 0.9 V (alter). For each condition (hi_v075 to lo_v090) it writes:

- op_iout_CONDITION_ua, the operating point's output current, in the log;
- noise_CONDITION.dat, the output noise density from 1 Hz to 100 MHz at 20 points a decade (wrdata, frequency
  and V/sqrt(Hz));
- noise_devices_CONDITION_10hz.txt and _1khz.txt, a `print all` of a single-frequency noise run that lists
  every device's share and its noise sources.

The listings go to files, not to the log, because signoff reads every "name = number" line of the log as a
figure. Each noise sweep makes a spectrum plot and an integral plot, while a single-frequency run makes the
spectrum plot only, so the deck takes each sweep's spectrum from the plot before the current one.

tools/noise.py prints, for each condition (RANGE_vVCM, for example hi_v075) and then as the worst (largest)
of the three vcm values for each range (RANGE, for example hi):

| figure | unit | meaning |
|---|---|---|
| _10hz_pa, _1khz_pa, _10khz_pa, _100khz_pa | pA/sqrt(Hz) | density at that frequency, interpolated in log-log between the sweep's points |
| _rms_1_20hz_na, _rms_1hz_10khz_na | nA | rms over the band, with the power density integrated as a power law between neighbouring points (exact for white and 1/f segments) |
| _max_from_1khz_pa | pA/sqrt(Hz) | the largest density from 1 kHz to the end of the sweep |
| _10hz_deviceN_pa, _1khz_deviceN_pa | pA/sqrt(Hz) | the contribution of the Nth largest device (N = 1 to 3), with a line _10hz_deviceN: NAME that gives ngspice's device name |

Before any figure, the tool checks the state. The run is refused (exit 1, with no figure) when the log shows a
fallback to a transient operating point, when a condition's output is more than 10 % from its nominal full scale
(255 x 62.5 nA or 255 x 15.625 nA), when a file is missing or garbled, or when a sweep does not span 1 Hz to
100 kHz. A listing must also account for its total (the devices' powers within 2 % of the total power) and
agree with the sweep at its frequency within 1 %.

Every figure of this bench is an estimate from ngspice's .noise at the operating point, with the kit's noise
models. ngspice's devices are silent in transient, so no transient bench checks these figures.

## Supply sweep (supply_full.sp, make supply-full)

The supply bench (supply_a.sp and supply_b.sp) over all 256 codes in ascending order is a longer sweep, run
outside CI (about 73 CPU-minutes in one run). Its result is recorded in doc/supply_full.md. Entry 0 of
benches/cosim/supply_full.hex is code 0 in the high range, registered at 2 us, and the clock stops until 80 us
for the range change from the reset state. Entries 1 to 256 are codes 0 to 255 at 1 MHz. The IP's supply is
read through Vsup, while the logic and iref have supplies of their own. tools/supply_avg.py averages, over
each code period (falling edge to falling edge), the supply current less the array's dump current read
through the zero-volt source VDMP in duidac_an. idd_max_ua is the largest of the 256 averages.

## Model bench (model.sh)

The model bench runs two decks side by side at the corner that signoff hands it. benches/model_cells.sp is a
block run of the analog core with the codes held from static sources (benches/static_codes.inc, the states of
the linearity bench), and tools/model_params.py turns its two ranges into the model's parameter file.
benches/model_dac.sp is the whole DAC with its logic (benches/cosim/model_dac.hex): code 255 in the low range
from 2 us, then in the high range from 25 us to the end of the run at 130 us. The model then runs in Icarus
(tb/duidac_model_tb.sv) on the same timing, and tools/model_compare.py prints fs_err_low_pct and
fs_err_high_pct, the model's full scale against the whole DAC's as a share of the whole DAC's.

## Solver settings

The clocked benches use KLU. With ngspice's default sparse solver a fast_hot run of the settle bench spent
141 of its 246 CPU seconds factoring the matrix (23 ms an iteration against 1.2 ms at tt), and KLU took 3 s for
the same run, with the same figures. The loop bench uses KLU too: at tt it halves the bench's time, most of
which is its eight operating points, and reads the same margins to 1e-7.

ngspice lowers trtol from 7 to 1 for a circuit with XSPICE devices, and `set xtrtol=7` raises it again. The
settle bench sets xtrtol=7, which saves 38 to 41 % of its time points; with it it ran through at the three
corners and the six crossings with the same figures, and without it the extracted array stopped it at ss,
1.08 V, -20 C, bcs (doc/failures.md, 45 and 46). The top and supply benches set xtrtol=7 with steps of at most
200 ns, which takes 55 % of the time points of ngspice's own trtol. With 500 ns steps xtrtol=7 stopped both top
halves at slow_cold at a rising clock edge (design review R4), and with 200 ns steps it still stops now and
then (the low half at tt, 213 us). benches/halves.sh reruns a half that stops as the bench ran before, at
ngspice's own trtol with 500 ns steps, and keeps the first attempt's log beside it (NAME_xtrtol7.log), so that
every half gives its figures and the stop is on record (doc/failures.md, 54 and 55). The script reports the
stop in its own words: signoff voids a command bench whose output carries ngspice's stop message. The startup bench keeps ngspice's
trtol: xtrtol=7 stopped it at its reset during operation (doc/failures.md, 53).

The static-code benches (linearity, the array bench and the model's block run, through
benches/static_codes.inc) start from the DC operating point at full supply, with a nodeset of r and vbn and
straight gmin stepping as in the loop bench, and hold code 0 for 10 us before the first step. A supply ramp
there stopped ngspice at three fixed moments of the power-up at slow_cold (doc/failures.md, 49), and
power-up is the startup bench's case. Each later state is held 4 us: against the former 10 us the cells read
the same within 0.00004 LSB at tt, the check codes within 0.0008 LSB, at 23 % fewer time points (hand run,
extracted array).

## Linearity bench (linearity.sh)

The linearity bench is a short command around benches/linearity.sp. At a corner it runs both ranges, and
tools/linearity.py reads DNL and INL in each. A mismatch sample runs the low range alone, since the samples
feed only the inl rows, which read that range; the script tells a sample by the mismatch model sections in
the header that signoff hands it. `LIN_RANGES=2` runs both ranges in every run (make model-records, which
reads both ranges of each sample).

## Bench times

Every deck ends with `rusage time` and a shell line that runs tools/ngspice_cpu.sh, which prints the CPU time
of the ngspice process ("ngspice CPU time (seconds) = ..."). ngspice's own figure ("Total analysis time") is
elapsed time, which a loaded machine stretches. tools/bench_times.py adds up the CPU lines of a run's logs
into the README's table. The command benches export ROOT, which signoff substitutes in a deck bench, so that
the shell line finds the script.

## Logic and flow benches (logic.sh, flow.sh)

The logic bench compiles tb/duidac_tb.sv and tb/duidac_reset_tb.sv with the logic and the model in Icarus and
runs them, and tools/logic_failures.py adds up the failures that their summary lines report. A missing
summary, a compile error or a count of zero checks fails the bench. doc/datasheet.md describes what the two
testbenches check. The flow bench runs the logic through the kit's stock OpenROAD flow and times the routed
design, as doc/flow.md describes.
