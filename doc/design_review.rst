Design review of duidac
=======================

Before any design work the plan (blocks, ports, operating points, budgets) was reviewed by reading and
hand calculation against the kit's figures; nothing was simulated then. Each finding below is a failing
case of the plan, the fix the plan took, and the bench or run of this project that covers it, with what
that run showed. A second review of the plan added case R2-1, and a review of the first cut that landed
added R1 to R8, the drawn array added L1, a review of the bias revision's plan added B1 to B5, and a
review of the revised bias as built (spice/dac_bias.sp, by reading, hand calculation, six short decks and
one loop-bench run at fast_hot) added B6 to B10. A review of the revised bias's circuit plan before it was
built found faults on floating bottom-plate leakage, kick overshoot, the settling of psl, r's headroom at
fast_hot, noise near the loop's crossover and the pf diode's size; its record was lost with the first
build (doc/failures.md, 49), and B6 to B10 come from the review of the built circuit, which checked those
topics again. A review of the power-down mode, the drawn macro and CI within two cores added P1 to P5:
P1 and P2 (power-down) have no run yet, since the mode is not built, and P3 and P5 belong to the drawn
macro. The rows below hold those that have a run so far. Figures name
their run and say whether the array was its schematic or its extracted layout; the other blocks are always
schematics with estimated wire loads. "CI run of 0eb701e" is `.ci/run` in a clean clone of that commit; hand
runs are `signoff sim` runs of one bench.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 25 30

   * - #
     - severity
     - failing case
     - fix
     - covered by, and result
   * - F1
     - serious
     - A range change moves the gate line by n UT ln 4 through about 1 uA into 60 to 150 pF: 11 to 44 us
       to settle; a bench that judges low-range codes 1 us after the change fails, and an unretimed rng
       changes mid-code.
     - rng goes through the input register (rngq); the top bench stops its clock and waits 78 us after the
       first range change and 100 us after the second before it judges codes; range_settle_us is printed.
     - top bench (func_tt, func), figure range_settle_us; logic rngq retimed in rtl/duidac_logic.sv.
       CI run of 0eb701e: fn_err_lsb 0.024, 0.016, 0.074 LSB; range_settle_us 70.4, 67.4, 80.9 us (tt, slow_cold, fast_hot): over the plan's 50 us budget, inside the bench's waits of 78 and 101 us; open.
       The logic bench (logic_bench) checks that rngq follows rng only at the next rising edge, and that
       the model's output reaches 0.5 LSB of the new range within a bound from its time constant, at three
       range changes. CI run of 3e24e2f: 0 failures in 27,074 checks of tb/duidac_tb.sv and 462 of the
       reset test.
   * - F2
     - serious
     - A 10 um unit has Vth near 0.2 V, so vbn is 0.05 to 0.2 V in weak inversion and a diode replica
       cannot hold the array's Vds: range ratio near 3.3 at ff, 85 C, low range.
     - Replica loop: 4-unit replica under its own cascode and an on-switch replica, fed iref/4 or iref/16
       by a mirror of identical PMOS units whose gates rng switches; an NMOS follower from the replica's
       drain drives its gate; the gate line hangs on it through 40 kOhm of rppd. The unit itself became four
       2u/10u devices in series, since a single 8u/10u device needs vbn below 0 V at ff, 85 C
       (doc/failures.md, 1).
     - compliance bench (range_ratio) at every corner; loop bench (loop_stability); startup bench.
       CI run of 0eb701e: fs_ratio 3.992 (tt), 3.988 (slow_cold), 3.979 (fast_hot); replica-loop margin 66.3, 68.7, 61.8 deg; start-up ready in 72.6, 62.5, 81.3 us.
   * - F3
     - serious
     - Short switches (Vth 0.55 to 0.6 V) put vdrvh near 1.04 V at ss, 1.08 V: no headroom, node-X window
       of 20 to 50 mV.
     - Switches of L = 1 um (0.5 um of W per unit); X set near 0.40 V by a replica (rppd chain), vdrvh =
       X + Vgs of a unit switch.
     - compliance bench at slow_cold (output 0.65 V) prints node-X margins (x_margin_cas_mv,
       x_margin_sw_mv). CI run of 0eb701e at 0.65 V output: cascode drain-source 212, 222, 197 mV and on-switch drain-source 242, 225, 268 mV (tt, slow_cold, fast_hot). The crossings ss/1.32 V/85 C and ff/1.08 V/-20 C were run by hand on the bias only (S 0.150 V, X 0.352 V at ff/1.08 V/-20 C: at the window's edges).
   * - F4
     - serious
     - Static linearity through master-slave latches has no DC state; as a transient it costs about 9
       CPU-minutes a run.
     - dac_latch (retiming, reset) split from dac_lvl (combinational level stage on vdrvh); the linearity
       bench drives the level stages from static code sources.
     - linearity bench. A DC sweep of all codes turned out far too slow (doc/failures.md, 2): the bench
       reads each cell's output-switch current at codes 0 and 255 and checks codes 127 and 128. It is a
       transient from power-up with each code held 10 us, since DC could not start from the circuit's own
       state (R1). CI run of 0eb701e: DNL 0.0067 / 0.0050 LSB (high / low, tt), 0.0117 / 0.0058 (fast_hot); check
       codes within 0.011 LSB of the cell sums.
   * - F5
     - serious
     - Regulator at vcm 0.9 V, code 0, ss, 1.08 V, -20 C: a long low-Vth input pair leaves the output-side
       device out of saturation; loop gain collapses and dump sags.
     - Input pair 1u/4u (Vgs near 0.43 V at ss, cold), pass 100u/0.5u in weak inversion, bleed 3 uA.
     - loop bench at slow_cold with vcm 0.9 V and code 0; compliance bench at 0.9 V. CI run of 0eb701e: regulator margins 82 to 93 deg at every corner, vcm 0.65 and 0.9 V, codes 0 and 255; dump within 2.5 mV of vcm over the compliance sweep.
   * - F6
     - minor
     - gm/I is 34 /V at 15.6 nA, -20 C: at 50 um2 the stretch INL row fails about one seed set in four.
     - Unit gate area 80 um2 (four 2u/10u in series).
     - linearity bench, 30 mismatch samples at slow_cold (rows inl, inl_stretch). CI run of 0eb701e: every sample gives
       a figure; |INL| 0.103 to 0.263 LSB (low range, binding 1 LSB and stretch 0.5 both met), worst
       |DNL| 0.197 LSB.
   * - F7
     - minor
     - 10 x decoupling of vdrvh droops 82 to 91 mV when all cells switch; node X follows.
     - vdrvh is driven by a buffer (5T OTA and PMOS pass) with 19.8 pF of MIM.
     - settle bench (settle); top bench. Hand runs of the bias: droop 17 mV, back within 1 mV in 0.41 us
       at worst. CI run of 0eb701e: t_settle_us 0.0168, 0.0212, 0.0098 us (tt, slow_cold, fast_hot).
   * - F8
     - minor
     - Regulator: second pole ignored the pass-gate capacitance; the nulling resistor below 1/gm of the
       pass at the bleed when hot (right-half-plane zero); a break at the pass gate misreads the loop.
     - Loop broken at the OTA's dump-side input gate (zero-volt probe, Tian's double injection with the
       current injected at the dump port); Rz about 1.6/gm2 at 3 uA, 85 C, bcs.
     - loop bench (loop_stability). CI run of 0eb701e: one unity-gain crossing for every loop and condition; pm_min_deg 66.3, 68.7, 61.8 deg (set by the bias replica loop; the regulator's worst is 82.4 deg).
   * - F9
     - minor
     - compliance_low's limit is 7.8 nA; reltol 1e-3 allows 4 nA a point.
     - Linearity and compliance decks set reltol 1e-6 and vntol 1e-9; the linearity bench's resolution is
       shown by a copy with one MSB cell of 17 units.
     - linearity and compliance benches; tools/test_linearity.py holds the 17-unit case on the
       measurement code (DNL +0.992 at code 16). make test (tests/resolution.sh) runs the linearity bench
       on the 17-unit copy: DNL +0.9928 LSB at code 16. The linearity bench, now a transient, runs at
       reltol 1e-5 and the default vntol: hand runs at reltol 1e-6 and at vntol 1e-9 read DNL and INL
       within 0.0001 LSB of it (doc/failures.md, 23). The compliance bench keeps reltol 1e-6 and vntol
       1e-9.
   * - F10
     - minor
     - The analog latches had no reset: at power-up random states sink up to 16 uA until the first
       falling clock edge, for ever with no clock.
     - rst_n resets every dac_latch to the dump side, asynchronously.
     - startup bench, case with the clock 20 us late: the largest output current from the end of each
       supply ramp to the first falling clock edge (i_reset_max_na). CI run of 0eb701e: 1.7, 0.85, 3.3 nA (tt,
       slow_cold, fast_hot), against an LSB of 15.6 nA; t_ready_us 72.6, 62.5, 81.3 us.
       The reset test (tb/duidac_reset_tb.sv, logic bench) resets the logic and the model from power-up
       with the clock stopped low, stopped high and running, and fails on any unknown output; CI run of
       3e24e2f: 0 failures.
   * - F11
     - minor
     - The supply bench's maximum of the instantaneous current catches driver spikes and did not subtract
       the steered current code by code.
     - Average over each code period, less the array's dump current read through a zero-volt source
       (VDMP in duidac_an).
     - supply bench (supply) and tools/test_supply_avg.py (a known average, a spike that is averaged
       out). CI run of 0eb701e at tt: idd_max_ua 12.49 (code 16) over the 36 codes of every bit and MSB carry; the 256-code
       sweep outside CI read 12.489 uA (doc/supply_full.md).
   * - R2-1
     - serious
     - Regulator with the plan's values (Cc 4.5 pF, UGB 0.5 MHz, Rz 60 kOhm) at code 0, cold: past the
       zero the loop gain flattens at gm1 x Rz = 0.8 and a pole pair with Q near 2.3 lifts it above 1 again
       near 29 MHz with about 40 deg; a measurement that takes the first crossing passes it.
     - Rz about 22 kOhm, Cc 0.6 pF, gm1 6 to 9 uS: the plateau gm1 x Rz stays near 0.2. pm_min_deg is the
       worst margin over every unity-gain crossing of every loop (tools/phase_margin.py).
     - tools/test_phase_margin.py holds the plan's case (crossings at 142.7, 160.1 and 47.1 deg: the worst
       is the last); loop bench. CI run of 0eb701e: the regulator crosses unity once everywhere, 82 to 93 deg; its loop gain stays below 0.35 above three times the crossover.
   * - R1
     - serious
     - A DC point that ngspice reaches only through its transient fallback is taken as a figure: the
       compliance bench at ss, 1.32 V, -20 C, low range, read 66.5 uA out (dfs_low_lsb 3989); nine of the
       30 inl logs showed the fallback, and six or seven samples gave no figure.
     - The compliance bench is a transient from the circuit's own power-up in each range, and the
       linearity bench a transient from the DC operating point with the loop bench's starting guess
       (doc/failures.md, 49), each point read at the end of a 10 us hold; tools/linearity.py and tools/compliance.py refuse a run
       whose dump node is more than 10 mV from vcm or whose full scale is more than 10 % from nominal.
       ngspice cannot start a DC analysis from a given state (doc/failures.md, 22). The loop bench keeps
       its operating points (AC needs them), with a starting guess for the replica loop (.nodeset), and
       tools/loops.py refuses a run whose log shows the fallback or whose operating points leave those
       bounds (doc/failures.md, 27).
     - linearity bench, 30 mismatch samples at slow_cold (rows inl, inl_stretch): every sample gives a
       figure (CI run named in the README). Crossings run of 8a44f33 (doc/crossings.md): compliance at ss,
       1.32 V, -20 C read dfs_low_lsb 0.018, fs_ratio 3.993; the loop bench's check refused the fallback
       at ss_hv_cold and ff_lv_cold. Crossings run of 5014204, with the starting guess: every bench gives
       its figures at all six crossings; compliance at ss, 1.32 V, -20 C reads dfs_low_lsb 0.018151 and
       fs_ratio 3.9926; the loop bench reads 68.57 deg at ss_hv_cold and 65.92 deg at ff_lv_cold.
   * - R2
     - serious
     - Asserting rst_n with the supply up and code 255 latched stopped ngspice with "timestep too small".
     - Not found again with ngspice's own time-step tolerances (doc/failures.md, 18 and 25). The startup
       bench adds the case: rst_n low for 2 us at 420 us while code 255 runs in the high range;
       tools/startup.py prints reset_to_zero_us (output within 0.5 LSB of code 0) and ends the last case's
       window at the reset.
     - startup bench: reset_to_zero_us 0.0367 us at tt (hand run); 0.036 to 0.041 us at the six crossings
       (crossings runs of 8a44f33 and 5014204); the three sign-off corners in the CI run named in the
       README.
   * - R3
     - serious
     - The range ratio under mismatch: sigma 0.49 % at tt, three of ten fast_hot samples below 3.96.
     - `make ratio-mismatch` runs the compliance bench over 30 fixed-seed samples at tt and at fast_hot and
       prints the spread of fs_ratio and of both full scales. The revised bias feeds the replica from eight
       large PMOS units (four 4u/10u devices each), steered at their drains, the ratio being the count 8/2.
     - `make ratio-mismatch` on the present bias (commit 2889601, schematic, tt): fs_ratio 3.9512 (sample
       4) to 4.0358 (sample 26), mean 3.9925, sigma 0.0196 (0.49 %): sample 4 lies outside 4 within 1 %,
       three sigma is 1.5 %; full scale sigma 3.47 % (high range) and 3.51 % (low). Open.
       Hand runs of that first cut: fs_ratio 3.974 to 4.016, sigma 0.246 % (tt); 3.971 to 4.003, sigma 0.213 %
       (fast_hot), none outside 1 %; full-scale sigma 3.50 % (tt). Not in this repository.
       The revised bias (eight 250 nA feed units of four 4u/10u devices, a 32-unit replica): `make
       ratio-mismatch` on commit f211957 (extracted array; the compliance bench still from its supply ramp,
       and one sample's file read again with the reader of 6b2f347, doc/failures.md, 52): at tt fs_ratio
       3.9858 (sample 21) to 4.0072 (sample 8), mean 3.9978, sigma 0.00546 (0.137 %, three sigma 0.41 %);
       at fast_hot 3.9873 to 4.0071, mean 3.9990, sigma 0.00488 (0.122 %, three sigma 0.37 %). Every
       sample lies within 0.36 % of 4. The full scale's sigma is 0.29 % (high range) and 0.37 % (low) at
       tt, 0.25 % and 0.32 % at fast_hot. Met: three sigma within 1 % at both corners.
   * - R4
     - serious
     - "timestep too small" at a code edge: the settle bench at ss, 1.08 V, 85 C stopped at 83.5 us, the
       falling edge of the step 128 to 127; the reset case (R2) and a deck of static codes stopped the
       same way.
     - Cause found in the time-step control: with xtrtol=7 (settle, startup) or 3 and more (top) the
       clocked benches stop at a falling clock edge, with ngspice's own trtol for XSPICE circuits they run
       (doc/failures.md, 25). Every clocked bench now keeps that trtol; the top bench runs as two halves
       side by side to shorten CI's wall time. The linearity bench keeps 20 ns code edges, since 2 us
       ramps stopped it the same way (doc/failures.md, 24); the static-code deck of the review was not
       run again. A looser charge tolerance (chgtol) stops them at clock edges too, and neither rshunt, gmin,
       another solver, trapezoidal integration nor hysteresis on the logic's bridges removed the stop
       (doc/failures.md, 26): its cause is not found. A bisection at slow_cold with trtol 7
       (doc/failures.md, 36): the whole DAC without any XSPICE device stops at a clock edge too, the 19
       latches alone do not, and the whole DAC with the latches on a supply of their own does not; so
       the latches' clock edges acting on the bias and the rest of the DAC are part of it. Still open. The
       revised bias brought stops during the power-up ramp of the static-code benches at three fixed
       moments (doc/failures.md, 49); those benches now start from the DC operating point. It also stopped
       the startup bench at xtrtol=7 2 ns after its reset in operation, at tt and two fast, hot crossings,
       so the startup bench keeps ngspice's trtol too (doc/failures.md, 53).
     - settle and top benches at ss, 1.08 V, 85 C, hand runs (signoff sim --corner slow_cold --at
       temp=85): the top bench runs through, fn_err_lsb 0.095 LSB; the settle bench
       runs, t_settle_us 0.0237; in the crossings run of 8a44f33 the settle bench runs at all six
       crossings (0.0085 to 0.0237 us). The reset case is now in the startup bench (R2). With 1 ns clock
       edges (commit de0f543, hand runs at ss, 1.08 V, 85 C): top fn_err_lsb 0.095237, settle
       t_settle_us 0.0235, startup t_ready_us 87.086; the crossings run of 5014204 (1 ns edges) runs the
       settle bench at all six crossings (0.0085 to 0.0235 us).
       xtrtol=7 again (doc/failures.md, 45; schematics of fd6a67e, the three corners and six crossings):
       the settle and startup benches run through everywhere with the same figures (t_settle_us within
       0.0034 us, t_ready_us within 0.011 us), and now run with it; the top bench runs through at five of
       the nine and stops within 4 ns of a rising clock edge at ss_hv_cold, ff_lv_cold, ss_lv_cold_bcs and
       ff_hv_hot_wcs, so the top and supply benches keep ngspice's trtol.
       The stop found further (doc/failures.md, 54, three attempts on 6e3b9e9): every retry of the failing
       step has a NaN Newton solution, so no shorter step clears it; the XSPICE bridges are not the cause
       (PWL sources with the same ramps stop the same way), and with the kit's rppd resistors replaced by
       plain ones three cases that stop ran through, but the device whose evaluation first gives NaN is not
       isolated. Steps of at most 200 ns remove the stop at slow_cold (doc/failures.md, 55): the top and
       supply benches now run at xtrtol=7 with them, and benches/halves.sh reruns a half that still
       stops at ngspice's own trtol, which the crossing ss_hv_cold needed for both top halves (86.0 and
       194.0 us). Still open: the device.
   * - R7
     - minor
     - A CI run took about 41 minutes on 8 cores: the top bench 21 to 31 CPU-minutes a corner, and
       linearity mismatch samples of 1 to 5 minutes, one reaching the 30-minute limit.
     - The top and supply benches run as two halves side by side (benches/halves.sh); the linearity bench
       runs at reltol 1e-5 and chgtol 1e-12 (45 % less CPU, same figures); every deck prints its CPU time
       (tools/bench_times.py writes the README's table). Looser time steps in the clocked benches (xtrtol,
       chgtol) stop them at clock edges (doc/failures.md, 25 and 26), so they keep ngspice's tolerances.
       The clocked benches now have 1 ns clock edges (about 14 % fewer time points at the same figures)
       and the loop bench goes straight to gmin stepping (15 % less time) (doc/failures.md, 36).
     - CI run of de0f543 (clean clone): 18.6 minutes on 8 cores, 135 CPU-minutes, SIGNOFF OPEN; the time
       of each bench is in the README. The run before (900528e) took 31.2 minutes; unchanged benches ran
       about 40 % faster in the later run too, so part of the gain is the machine's. CI run of 7dac3dd:
       16.0 minutes, 118 CPU-minutes. With the drawn array's extracted netlist in every bench, the linearity
       bench stepping 21 code states a range, the array's own configuration run beside the whole DAC's, and
       the settle and startup benches at xtrtol=7 (R4): CI run of 6ad5560 (clean clone, nothing else running),
       27.2 minutes on 8 cores, 200 CPU-minutes, SIGNOFF PASS (dac_array) and OPEN (duidac); the CI run of
       0a2e525 took 37.0 minutes with other runs sharing the machine. Met.
   * - R5
     - serious
     - Supply rejection: Cr from vdd to r lets r follow the supply above the replica loop's crossover;
       1.24 LSB per mV (high range) and 3.58 (low) at tt, a 10 mV dip moved the output by 7.7 LSB.
     - The psrr bench (benches/psrr.sp, tools/psrr.py with its tests, `make psrr`, outside CI since no row
       holds it): code 255, AC on the supply from 100 Hz to 10 MHz and a 10 mV, 30 us dip, both ranges.
       The revised bias takes Cr from r to vss, with a power-on kick into r that a copy of the replica
       current turns off (B4); a first cut on a branch that did not land had a pull-up of r instead.
     - `make psrr` on the former bias (schematic, commit be597d0): worst 1.24 / 3.60 LSB per mV (high /
       low, tt, near 30 and 22 kHz), 1.32 / 4.02 (slow_cold), 1.12 / 2.65 (fast_hot); 0.007 to 0.025 at
       100 Hz; the dip moves the output by 7.97 / 24.3 LSB (tt), 8.77 / 27.2 (slow_cold), 6.99 / 18.0
       (fast_hot). Against the 0.1 LSB per mV aimed at: open.
       Hand runs of that first cut (psrr bench, schematic): 0.026 / 0.053 LSB per mV (high / low, tt), 0.031 /
       0.067 (slow_cold), 0.025 / 0.043 (fast_hot); dip 0.17 / 0.34 LSB (tt). Its loop bench at slow_cold
       still fell back at one operating point (doc/failures.md, 32), and its top bench was not run.
       The revised bias (Cr from r to vss, a power-on kick, no aid on rst_n): `make psrr` on commit f8b9e8b
       (extracted array) reads 0.049 / 0.067 LSB per mV at worst (tt), 0.058 / 0.082 (slow_cold), 0.039 /
       0.064 (fast_hot), 0.008 to 0.015 at 100 Hz, and a dip of 0.37 / 0.48, 0.46 / 0.62 and 0.29 / 0.35 LSB.
       At ss, 1.08 V, 85 C see B6. Met: within 0.1 LSB per mV and 1 LSB.
   * - B1
     - serious
     - Output noise of the bias: at code 255, high range, tt, 77 pA/sqrt(Hz) at 1 kHz and 7.4 nA rms from 1 Hz
       to 10 kHz, mostly flicker noise of the 1u/4u NMOS of the reference path. A goal of 10 pA/sqrt(Hz) from
       1 kHz up cannot be met, since the line resistor, the 1 uA input stage and the array alone sum to 9.9.
     - Goals of 15 pA/sqrt(Hz) (high range) and 7 (low) from 1 kHz up; the line resistor leaves the output path;
       long stacks at low gm/I in the reference path. The noise bench (benches/noise.sp, tools/noise.py with its
       tests, `make noise`, outside CI since no row holds it) prints the density at 10 Hz, 1 kHz, 10 kHz and
       100 kHz, the rms from 1 to 20 Hz and from 1 Hz to 10 kHz and the three largest devices, a .noise
       estimate with the reference current noiseless.
     - `make noise` on the present bias (commit 8f13d69, extracted array, other blocks schematics, worst over vcm
       0.65, 0.75 and 0.9 V): high range 707.9, 76.6, 37.3, 4.79 pA/sqrt(Hz) at 10 Hz, 1 kHz, 10 kHz,
       100 kHz (tt), 3.87 nA rms from 1 to 20 Hz and 7.41 nA from 1 Hz to 10 kHz; low range 189.1, 23.0, 15.2,
       1.97 pA/sqrt(Hz), 1.03 and 2.26 nA. slow_cold: 80.4 and 23.8 pA/sqrt(Hz) at 1 kHz, 7.76 and 2.33 nA;
       fast_hot: 71.5 and 21.9, 6.93 and 2.15 nA. At 1 kHz, high range, tt, the reference path's xmns (56.7)
       and the two input diodes xmi1 and xmi2 (27.9 each) give 81 % of the noise power.
       `make noise` on the revised bias (commit f8b9e8b, same conditions): largest density from 1 kHz up
       13.7, 12.6 and 13.8 pA/sqrt(Hz) in the high range (tt, slow_cold, fast_hot) and 5.41, 5.30 and
       4.82 in the low range; 0.359, 0.375, 0.338 nA rms from 1 to 20 Hz (high) and 0.124, 0.129, 0.118
       (low); 1.19, 1.18, 1.20 nA from 1 Hz to 10 kHz (high) and 0.479, 0.473, 0.480 (low). At tt, high
       range, 1 kHz reads 12.0 pA/sqrt(Hz) against 76.6. Every goal is met. At 1 kHz the largest devices are
       the input stack's (2.2, 1.9 and 1.9 pA/sqrt(Hz) each), and the largest density from 1 kHz up lies
       near 100 kHz, just above the loop's crossover.
   * - B2
     - serious
     - A replica line resistor scaled by the gate areas puts 56 pA/sqrt(Hz) on the output and a 32 kHz pole
       inside the loop: margin near 25 to 30 deg.
     - Not used. The gate line is the replica's own gate, driven inside the loop by a follower with no
       series resistor.
     - loop bench (loop_stability) at the three corners, CI run named in the README; hand run at fast_hot
       (commit f8b9e8b's bias): bias loop 67.7 deg (high range) and 74.0 deg (low).
   * - B3
     - serious
     - With the former follower (1/gm near 30 kOhm) the line inside the loop puts a pole at 18.8 kHz.
     - A 20u/4u follower at 12 uA drives the line: 1/(gm + gmb) near 5.5 kOhm, line pole near 194 kHz at
       tt against crossovers of 54 to 58 kHz at fast_hot (review of the built bias, hand figures from its
       loop run). Cr is switched with rng (23 pF, and 43 pF more in the high range).
     - loop bench at the three corners (CI run named in the README) and at the six crossings
       (doc/crossings.md); startup bench (range_settle_us of the top bench).
   * - B4
     - serious
     - A pull-up of r on rst_n lifts the line and reads about 3.4 times full scale after a reset in
       operation.
     - No aid on rst_n. A kick NMOS from vdd into r, driven by kc, a comparison of a copy of the feed
       with 24 array units on vbn, which falls once the replica carries a sixth of its final current.
     - startup bench at the three corners (t_ready_us and reset_to_zero_us, CI run named in the README);
       hand runs: t_ready_us 34.6 us (slow_cold) and 36.7 us (fast_hot). The review's power-up decks saw
       no overshoot beyond 0.1 LSB (slow_cold) and a monotonic rise (fast_hot).
   * - B5
     - serious
     - M = 10 replica units with Cr at 8 pF: crossover near 360 kHz at fast_hot, margin near 40 deg.
     - M = 32 (eight groups of four array units), fed by eight 250 nA PMOS units, two always on and six
       steered at their drains; Cr 23 pF in both ranges and 43 pF more in the high range.
     - loop bench at the three corners (CI run named in the README): pm_min_deg. Area in B9.
   * - B6
     - serious
     - At ss, 1.08 V, 85 C (inside the specified conditions) psl and pf sit near 0.46 V and the 2u/80u
       reference copies leave saturation (top device 0.142 V against 0.232 V of vdss): 0.104 LSB/mV at
       100 Hz, 0.125 (high range) and 0.193 LSB/mV (low) at worst, and 1.50 and 2.06 LSB in the 10 mV dip
       (psrr bench, slow_cold with temp=85, hand run).
     - The input stack and its copies 4u/80u (doc/failures.md, 51).
     - psrr bench at ss, 1.08 V, 85 C, hand run with 4u: 0.044 and 0.065 LSB/mV at worst, 0.014 and 0.013
       at 100 Hz, 0.35 and 0.43 LSB in the dip. `make psrr` at the three corners (commit f8b9e8b): worst
       0.049 / 0.067 LSB/mV (high / low, tt), 0.058 / 0.082 (slow_cold), 0.039 / 0.064 (fast_hot); dip 0.37 /
       0.48, 0.46 / 0.62, 0.29 / 0.35 LSB. Met.
   * - B7
     - minor
     - After power-up rc is parked slowly: at slow_cold the 0.5 uA park feed charges 43 pF at 9 mV/us, and
       at fast_hot a PMOS-only park switch was near cut-off (rc 0.17 V against 0.42 V, 39 us after the
       ramp). A change to the high range in that window shares charge with r: the output falls to 0.03 uA
       (slow_cold) and overshoots by 2.3 LSB (fast_hot), and settles in 18.9 and 17.4 us against 8.5 us.
     - The park switch is a transmission gate again (doc/failures.md, 50). A second kick on rc, or closing
       r to rc while kc is high, is not built: the settling stays inside the 40 us goal.
     - Review decks d3 and d5 (fast_hot and slow_cold, PMOS-only park). No bench holds the case of a range
       change 20 to 30 us after power-up; open, minor.
   * - B8
     - minor
     - Full scale at fast_hot reads 15.435 and 3.860 uA, 3.15 % low, against the plan's estimate of 3 %;
       at tt 15.78 uA (1.0 % low).
     - The 4u input stack of B6 raised the full scale (compliance bench, tt: 62.306 nA a unit, 15.89 uA,
       0.3 % low). The datasheet states the full scale of each corner from the CI run.
     - compliance bench at the three corners (lsb_high_na, lsb_low_na), CI run named in the README.
   * - B9
     - minor
     - The area budget predates the revision: Cr alone is 44,176 um2 of cap_cmim and the supply decap
       5,329 um2, more than the array's 0.0456 mm2.
     - Recorded here. The bias is not drawn yet; its area goes into doc/layout.md when it is.
     - None yet; open.
   * - B10
     - minor
     - tools/loops.py estimated the bias loop's injection error against 8 pF, the former Cr, and read
       2.5 % at fast_hot; the bias's comments cited failure notes that did not exist.
     - NODE_CAP_F holds r's capacitance in each range (66.3 pF high, 23.1 pF low); the comments say what
       the runs show.
     - tools/test_loops.py (the estimate in both ranges and their ratio); loop bench at fast_hot (hand
       run): 0.32 % (high) and 0.87 % (low).
   * - R6
     - minor
     - rngq drives the bias directly, so the range changes at the rising edge, half a period before the
       code registered with it, and the logic's header said otherwise.
     - The header of rtl/duidac_logic.sv says what the circuit does; the bias takes 67 to 81 us to settle
       after a range change (range_settle_us), against which the half period does not count.
     - top bench, range_settle_us; the README gives the reset-recovery time.
   * - R8
     - minor
     - Rows F10 and F11 quoted F1's result; doc/failures.md numbered 15 and 16 twice.
     - Each row names its own run; the notes are numbered once.
     - This table and doc/failures.md.
   * - P4
     - serious
     - CI on two cores: the whole of `.ci/run` took 173 CPU-minutes on 8 cores at 81bfc3f, about 90 minutes
       on 2 against CI's hard limit of 120, and power-down and the drawn macro add about 100 CPU-minutes.
     - A table of CPU-minutes per bench (every deck prints its ngspice process's CPU time), and measured
       cuts: the linearity bench's mismatch samples run the low range alone (only the inl rows read
       them); static codes are held 4 us instead of 10; the loop bench uses KLU; the top and supply
       benches run at xtrtol=7 with 200 ns steps and rerun a stopped half as before (R4,
       doc/failures.md 55). No row, corner, sample or fault was dropped.
     - Two-core runs (`taskset`, clean clone, empty HOME): cf6a9bb, before any cut, 101.5 minutes and 197.5
       CPU-minutes, SIGNOFF PASS; f3aa68f, with the cuts, 74.1 minutes and 141.9 CPU-minutes, every row
       met but the top bench's typical run voided by signoff for echoing ngspice's stop message (fixed
       in 78fa35c); 78fa35c, 76.8 minutes and 151.3 CPU-minutes, SIGNOFF PASS for both configurations.
       On an idle machine, 00e977c: 69.5 minutes and 137.5 CPU-minutes, SIGNOFF PASS. Not met yet: 120
       CPU-minutes. The top bench takes 62.6 of the 127.1 ngspice CPU-minutes, 12.1 of them for one rerun half at tt
       (the README's table of bench times).
   * - L1
     - serious
     - A first cut of the drawn array (not in this repository) read its full scale 5 % low at tt and 19 %
       low at slow_cold in the low range against the schematic, from DC operating points that needed gmin
       stepping (doc/failures.md, 33 and 34).
     - The array is drawn again (layout/dac_array.py) with substrate ties on vss throughout, every dummy
       terminal on vss, and the schematic's junction areas as drawn; the array bench is a transient from
       power-up with codes held (benches/array.sp), like the linearity bench.
     - array bench on the schematic array and on the extracted one, hand runs (doc/failures.md, 44): full
       scale 15.962 and 3.9982 uA (high, low) on both at tt, 15.826 and 3.9684 uA on both at slow_cold, less
       than 0.01 % apart. The extracted devices were compared with the schematic's: W, L, fingers and
       terminals agree, every bulk is vss. The difference did not come back. CI run of 6ad5560: dnl_array 0.0069 to 0.0117
       LSB at the three corners; the whole DAC's fs_ratio 3.9793 to 3.9924, as on the schematic.
