#!/usr/bin/env python3
"""Start-up time of duidac from the startup bench's transient (benches/startup.sp).

Inputs: the code sequence (benches/cosim/startup.hex: one entry a rising clock edge after reset, three hex
digits, bit 8 = rng, bits 7:0 = code) and the bench's wrdata file (wr_singlescale, wr_vecnames: a header,
then time, supply source voltage, v(clk), output current, v(dump), v(vcm), v(rst_n), one line a time point).

Cases: the supply ramps up and down once a case. A ramp's end is extrapolated from its 10 % and 90 %
crossings (exact for a linear ramp), and so is the start of the ramp down; a case's window runs from the end
of its ramp up to SAMPLE_BEFORE_S before its ramp down (or before the run's end). A reset restarts the code
sequence, so a case with n falling clock edges in its window ends on entry n - 1 (the last entry holds);
every case must end in the high range. Its final current is the output SAMPLE_BEFORE_S before the window
ends.

LSB = (I255 - I0) / 255 from the final currents of the code-255 and code-0 cases (the smallest such
difference where there are several). A case is ready at the last time in its window where the output is
more than 0.5 LSB from its final current or |v(dump) - v(vcm)| is over 10 mV, taken at the linear crossing
of the band towards the next point; t_ready is that time from the end of the ramp (0 if the case never
leaves the bands). A case that is not inside both bands for the last TAIL_S of its window did not settle,
and the tool fails. i_reset is the largest |output| from the end of the ramp to the case's first falling
clock edge (reset, then code 0 before the first code: F10).

Reset during operation: rst_n falling (mid-swing) while the supply is above 90 % of its top ends the case
that it falls in, SAMPLE_BEFORE_S before it. From that edge, reset_to_zero is the time after which the output
stays within 0.5 LSB of the code-0 case's final current up to the next ramp down or the run's end; it must
stay there for the last RESET_TAIL_S of that window. The bench must hold at least one such reset.

Any missing or garbled input, a run without a supply ramp, a case with no clock edge, not in the high range,
without a code-0 and a code-255 case, or with code 255 not above code 0 (a swapped sign) exits non-zero with
no figure.
"""

import sys

from cosim_wave import edges, read_codes, read_wave, value_at

SAMPLE_BEFORE_S = 20e-9
BAND_LSB = 0.5
DUMP_BAND_V = 10e-3
TAIL_S = 10e-6
RESET_TAIL_S = 5e-6


def crossings(times, values, level):
    """(rising, falling) interpolated crossing times of a level."""
    rising, falling = [], []
    for i in range(1, len(times)):
        a, b = values[i - 1] - level, values[i] - level
        if (a < 0) != (b < 0):
            at = times[i - 1] + (times[i] - times[i - 1]) * a / (a - b)
            (rising if b > a else falling).append(at)
    return rising, falling


def ramps(times, supply):
    """[(end of ramp up, start of ramp down or None)] of the supply, from its 10 % and 90 % crossings."""
    top = max(supply)
    if top < 0.5:
        raise ValueError(f"the supply never rises (its maximum is {top:.3g} V)")
    up10, down10 = crossings(times, supply, 0.1 * top)
    up90, down90 = crossings(times, supply, 0.9 * top)
    if not up10 or len(up10) != len(up90):
        raise ValueError("the supply has no complete ramp up")
    cases = []
    for a, b in zip(up10, up90):
        end = b + (b - a) / 8
        later = [(c, d) for c, d in zip(down90, down10) if c > b]
        cases.append((end, later[0][0] - (later[0][1] - later[0][0]) / 8 if later else None))
    return cases


def ready_time(times, values, start, end, final, band):
    """Time from start until |values - final| stays within band up to end (0 if it never leaves it)."""
    last = None
    for k, (t, v) in enumerate(zip(times, values)):
        if start <= t <= end and abs(v - final) > band:
            last = k
    if last is None:
        return 0.0
    if last + 1 >= len(times) or times[last + 1] > end:
        return end - start
    e0, e1 = abs(values[last] - final), abs(values[last + 1] - final)
    t0, t1 = times[last], times[last + 1]
    return t0 + (t1 - t0) * (e0 - band) / (e0 - e1) - start


def resets(times, supply, reset):
    """Falling rst_n edges while the supply is up (above 90 % of its top)."""
    top = max(supply)
    if max(reset) - min(reset) < 0.1:
        raise ValueError("rst_n does not swing")
    _, falls = crossings(times, reset, (max(reset) + min(reset)) / 2)
    return [t for t in falls if value_at(times, supply, t) > 0.9 * top]


def analyse(entries, times, supply, clock, current, dump, vcm, reset):
    """(lsb, [case dicts], [reset dicts]): per case its code, clock start, final current, ready time and
    reset current; per reset during operation its time to code 0."""
    rising, falling = edges(times, clock)
    offset = [d - v for d, v in zip(dump, vcm)]
    asserted = resets(times, supply, reset)
    if not asserted:
        raise ValueError("no reset during operation (rst_n falling with the supply up)")
    windows = []
    cases = []
    for number, (start, down) in enumerate(ramps(times, supply), 1):
        stop = down if down is not None else times[-1]
        windows.append((start, stop))
        stop = min([stop] + [t for t in asserted if start < t < stop])
        end = stop - SAMPLE_BEFORE_S
        if end <= start + TAIL_S:
            raise ValueError(f"case {number}: window of {(end - start) * 1e6:.3g} us is too short")
        falls = [t for t in falling if start < t < end]
        rises = [t for t in rising if start < t < end]
        if not falls or not rises:
            raise ValueError(f"case {number}: no clock edge after the ramp")
        rng, code = entries[min(len(falls), len(entries)) - 1]
        if rng != 1:
            raise ValueError(f"case {number}: ends in the low range")
        first = falls[0]
        reset = max(abs(i) for t, i in zip(times, current) if start <= t <= first)
        cases.append(dict(number=number, start=start, end=end, code=code, clock=rises[0] - start,
                          final=value_at(times, current, end), reset=reset,
                          dump_final=value_at(times, offset, end)))
    finals = {code: [c["final"] for c in cases if c["code"] == code] for code in (0, 255)}
    if not finals[0] or not finals[255]:
        raise ValueError("no case of code 0 and code 255")
    lsb = (min(finals[255]) - max(finals[0])) / 255
    if not lsb > 0:
        raise ValueError(f"code 255 ({min(finals[255]):.4g} A) is not above code 0 ({max(finals[0]):.4g} A)")
    for case in cases:
        start, end = case["start"], case["end"]
        t_out = ready_time(times, current, start, end, case["final"], BAND_LSB * lsb)
        t_dump = ready_time(times, offset, start, end, 0.0, DUMP_BAND_V)
        case["ready"] = max(t_out, t_dump)
        if case["ready"] > end - start - TAIL_S:
            raise ValueError(f"case {case['number']} (code {case['code']}) did not settle inside its window: "
                             f"output ready after {t_out * 1e6:.2f} us, dump after {t_dump * 1e6:.2f} us, "
                             f"window {(end - start) * 1e6:.2f} us")
    zero = max(finals[0])
    zeros = []
    for number, edge in enumerate(asserted, 1):
        stop = [b for a, b in windows if a < edge < b]
        if not stop:
            raise ValueError(f"reset {number} at {edge * 1e6:.3f} us lies in no powered window")
        end = stop[0] - SAMPLE_BEFORE_S
        after = ready_time(times, current, edge, end, zero, BAND_LSB * lsb)
        if after > end - edge - RESET_TAIL_S:
            raise ValueError(f"reset {number} at {edge * 1e6:.3f} us: the output did not stay within "
                             f"{BAND_LSB} LSB of code 0 for its last {RESET_TAIL_S * 1e6:.0f} us")
        zeros.append(dict(number=number, edge=edge, after=after))
    return lsb, cases, zeros


def main(argv):
    if len(argv) != 2:
        print("usage: startup.py CODES.hex WAVE.dat", file=sys.stderr)
        return 2
    try:
        lsb, cases, zeros = analyse(read_codes(argv[0]), *read_wave(argv[1], columns=7))
    except ValueError as error:
        print(f"startup: error: {error}", file=sys.stderr)
        return 1
    print(f"t_ready_us = {max(c['ready'] for c in cases) * 1e6:.3f}")
    for c in cases:
        n = c["number"]
        print(f"t_ready_case{n}_us = {c['ready'] * 1e6:.3f}")
        print(f"case{n}_code = {c['code']}")
        print(f"case{n}_clock_start_us = {c['clock'] * 1e6:.3f}")
        print(f"case{n}_i_final_ua = {c['final'] * 1e6:.5f}")
    print(f"i_reset_max_na = {max(c['reset'] for c in cases) * 1e9:.4f}")
    print(f"dump_offset_final_mv = {max(abs(c['dump_final']) for c in cases) * 1e3:.4f}")
    print(f"reset_to_zero_us = {max(z['after'] for z in zeros) * 1e6:.4f}")
    print(f"lsb_na = {lsb * 1e9:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
