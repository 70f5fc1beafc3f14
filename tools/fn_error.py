#!/usr/bin/env python3
"""Main-function error of duidac from the top bench's transients (benches/halves.sh).

Inputs: one or more runs, each a code sequence (benches/cosim/top_*.hex: one entry a rising clock edge
after reset, three hex digits, bit 8 = rng, bits 7:0 = code) and that run's wrdata file (wr_singlescale,
wr_vecnames: a header, then time, v(clk), output current, one line a time point). Each run is judged on
its own, against its own end points, and the figures are the worst over all runs.

Timing: the logic registers entry j at the (j+1)-th rising clock edge after reset, and the analog latches
take it at the falling edge that follows; the range (rngq) changes at the rising edge itself. The output
of entry j is sampled SAMPLE_BEFORE_S before the next falling edge (before the next rising edge where the
next entry changes the range), or before the run's end for the last.
Edges are found where v(clk) crosses the middle of its swing.

For each range, with I0 and I255 the samples of codes 0 and 255 in that range:

    LSB = (I255 - I0) / 255,   error(c) = |I(c) - I0 - c x LSB| / LSB

fn_err_lsb is the worst error over both ranges. range_settle_us is, for each entry that changes the range,
the time from its rising edge until the output stays within 0.5 LSB (of the new range) of its sample; the
worst is printed. Its window ends just before the next rising clock edge, since every clock edge kicks the
pin current by about an LSB of feedthrough for a fraction of a nanosecond; that sample is the final value. Any missing or garbled input, a range without codes 0 and 255, a missing clock edge or a
full scale not above code 0 (a swapped sign) exits non-zero with no figure.
"""

import sys

from cosim_wave import edges, read_codes, read_wave, value_at

SAMPLE_BEFORE_S = 20e-9


def analyse(entries, times, clock, current):
    rising, falling = edges(times, clock)
    if len(rising) < len(entries) or len(falling) < len(entries):
        raise ValueError(f"{len(entries)} entries, but the clock has {len(rising)} rising and {len(falling)} falling edges")
    samples = []
    for j, (rng, code) in enumerate(entries):
        end = falling[j + 1] if j + 1 < len(falling) else times[-1]
        if j + 1 < len(entries) and entries[j + 1][0] != rng:
            end = rising[j + 1]   # the next entry's range acts at its rising edge, before its code
        samples.append((rng, code, value_at(times, current, end - SAMPLE_BEFORE_S)))
    worst, lsbs = 0.0, {}
    for rng in sorted({rng for rng, _, _ in samples}):
        own = [(code, value) for r, code, value in samples if r == rng]
        ends = {code: value for code, value in own if code in (0, 255)}
        if len(ends) < 2:
            raise ValueError(f"range {rng} has no sample of code 0 and code 255")
        lsb = (ends[255] - ends[0]) / 255
        if not lsb > 0:
            raise ValueError(f"range {rng}: code 255 ({ends[255]:.4g} A) is not above code 0 ({ends[0]:.4g} A)")
        lsbs[rng] = lsb
        worst = max([worst] + [abs(value - ends[0] - code * lsb) / lsb for code, value in own])
    settle = []
    for j in range(len(entries)):
        # the reset state is the low range, so entry 0 changes the range when it asks for the high one
        if entries[j][0] != (entries[j - 1][0] if j else 0):
            end = (rising[j + 1] if j + 1 < len(rising) else times[-1]) - SAMPLE_BEFORE_S
            settle.append(_settle_time(times, current, rising[j], end, 0.5 * lsbs[entries[j][0]]))
    return worst, lsbs, settle


def _settle_time(times, current, start, end, band):
    """Time from start until the current stays within band of its value at end."""
    final, last = value_at(times, current, end), start
    for t, i in zip(times, current):
        if start <= t <= end and abs(i - final) > band:
            last = t
    return last - start


def analyse_runs(runs):
    """Worst error, LSB of each range and every settling time over several (entries, wave) runs.

    A range's LSB is taken from the run that holds the most entries in that range."""
    worst, lsbs, settle, counts = 0.0, {}, [], {}
    for entries, wave in runs:
        run_worst, run_lsbs, run_settle = analyse(entries, *wave)
        worst = max(worst, run_worst)
        settle += run_settle
        for rng, lsb in run_lsbs.items():
            count = sum(1 for r, _ in entries if r == rng)
            if count > counts.get(rng, 0):
                counts[rng], lsbs[rng] = count, lsb
    return worst, lsbs, settle


def main(argv):
    if not argv or len(argv) % 2:
        print("usage: fn_error.py CODES.hex WAVE.dat [CODES.hex WAVE.dat ...]", file=sys.stderr)
        return 2
    try:
        runs = [(read_codes(argv[i]), read_wave(argv[i + 1])) for i in range(0, len(argv), 2)]
        worst, lsbs, settle = analyse_runs(runs)
    except ValueError as error:
        print(f"fn_error: error: {error}", file=sys.stderr)
        return 1
    print(f"fn_err_lsb = {worst:.6f}")
    for rng, lsb in sorted(lsbs.items()):
        print(f"lsb_{'high' if rng else 'low'}_na = {lsb * 1e9:.6f}")
    if settle:
        print(f"range_settle_us = {max(settle) * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
