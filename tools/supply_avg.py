#!/usr/bin/env python3
"""Supply current of duidac per code from the supply bench's transients (benches/supply_a.sp, supply_b.sp).

Inputs: one or more runs, each a code sequence (benches/cosim/supply_*.hex) and that run's wrdata file: a header, then time,
v(clk), the supply current drawn by the IP (positive) and the array's dump current (positive into the
array), one line a time point. Entry j is taken by the analog latches at the j-th falling clock edge after
reset (see tools/cosim_wave.py and benches/cosim/duidac_stim.sv); its code period runs from that edge to the
next. For each entry after the first (the first holds the range wait) the tool averages

    idd(t) - idump(t)

over the code period by the trapezoidal rule: the supply current less what the regulator's pass device
takes from the supply to feed the steered dump current (F11). It prints idd_max_ua (the largest average),
its code, idd_min_ua and the number of codes judged, over all runs. A missing or garbled input, too few clock
edges or a negative average (a swapped sign) exits non-zero with no figure.
"""

import sys

from cosim_wave import edges, read_codes, read_wave


def average(times, values, start, end):
    """Mean of a sampled waveform over [start, end], trapezoidal, with linear interpolation at the ends."""
    if not times[0] <= start < end <= times[-1]:
        raise ValueError(f"window {start:.4g}..{end:.4g} s is outside the run")
    points = [(start, _at(times, values, start))]
    points += [(t, v) for t, v in zip(times, values) if start < t < end]
    points.append((end, _at(times, values, end)))
    area = sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(points, points[1:]))
    return area / (end - start)


def _at(times, values, at):
    import bisect
    i = min(max(bisect.bisect_left(times, at), 1), len(times) - 1)
    t0, t1 = times[i - 1], times[i]
    return values[i - 1] + (values[i] - values[i - 1]) * (at - t0) / (t1 - t0)


def analyse(entries, times, clock, idd, idump):
    _, falling = edges(times, clock)
    if len(falling) < len(entries):
        raise ValueError(f"{len(entries)} entries, but the clock has {len(falling)} falling edges")
    net = [a - b for a, b in zip(idd, idump)]
    found = []
    for j in range(1, len(entries)):
        end = falling[j + 1] if j + 1 < len(falling) else times[-1]
        found.append((average(times, net, falling[j], end), entries[j]))
    if min(value for value, _ in found) <= 0:
        raise ValueError("a code's supply current less its dump current is not positive: sign or wiring")
    return found


def main(argv):
    if not argv or len(argv) % 2:
        print("usage: supply_avg.py CODES.hex WAVE.dat [CODES.hex WAVE.dat ...]", file=sys.stderr)
        return 2
    try:
        found = []
        for i in range(0, len(argv), 2):
            found += analyse(read_codes(argv[i]), *read_wave(argv[i + 1], columns=4))
    except ValueError as error:
        print(f"supply_avg: error: {error}", file=sys.stderr)
        return 1
    value, (rng, code) = max(found)
    print(f"idd_max_ua = {value * 1e6:.4f}")
    print(f"idd_max_code = {code}")
    print(f"idd_min_ua = {min(found)[0] * 1e6:.4f}")
    print(f"codes_judged = {len(found)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
