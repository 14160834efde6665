#!/usr/bin/env python3
"""Output pulses, supply current and delays of outbuf from the glitch bench."""

import argparse
import os
import sys

import numpy as np

from benchlib import wrdata
from benchlib.waves import crossings

VECTORS = ["v(ck)", "v(oe)", "v(outp)", "v(outn)", "v(xdut.hold)", "i(vdut)", "v(vdd)", "v(en)", "v(vdd_dut)"]

# Cycles allowed for oe to pass two flops, the latch and the driver at 1.2 GHz
SETTLE_CYCLES = 4

# Band edges that a runt must leave and re-enter, as shares of vdd
RUNT_LOW = 0.25
RUNT_HIGH = 0.75

# Share of vdd at which the outbuf supply counts as up
SUPPLY_UP = 0.95


class BenchError(Exception):
    pass


def progress(text):
    print("glitch_post: " + text, file=sys.stderr, flush=True)


def read_table(path):
    try:
        return wrdata.read(path, VECTORS, min_rows=10)
    except wrdata.WrdataError as error:
        raise BenchError(str(error))


def integrate(value, time):
    return float(np.sum(0.5 * (value[1:] + value[:-1]) * np.diff(time)))


def all_crossings(time, value, level):
    """Both directions, in time order, as (time, rising) pairs."""
    up = [(t, True) for t in crossings(time, value, level, True)]
    down = [(t, False) for t in crossings(time, value, level, False)]
    return sorted(up + down)


def has_runt(value, high, vdd):
    """True if a segment that should sit at one rail leaves its band and comes back."""
    if high:
        settled = value > RUNT_HIGH * vdd
    else:
        settled = value < RUNT_LOW * vdd
    inside = np.nonzero(settled)[0]
    if inside.size == 0:
        return False
    return not np.all(settled[inside[0]:inside[-1] + 1])


def pulse_widths(time, value, vdd, start, stop):
    """Widths of every complete pulse between start and stop, zero for a runt."""
    window = (time >= start) & (time <= stop)
    t = time[window]
    v = value[window]
    edges = all_crossings(t, v, 0.5 * vdd)
    widths = []
    bounds = [t[0]] + [edge for edge, _ in edges] + [t[-1]]
    for number in range(len(bounds) - 1):
        if number < len(edges):
            high = not edges[number][1]
        else:
            high = edges[-1][1] if edges else v[0] > 0.5 * vdd
        segment = (t >= bounds[number]) & (t <= bounds[number + 1])
        if has_runt(v[segment], high, vdd):
            widths.append(0.0)
        elif 0 < number < len(bounds) - 2:
            widths.append(bounds[number + 1] - bounds[number])
    return widths, edges


def edge_times(time, value, vdd):
    """20 to 80% times of every full edge."""
    result = []
    for rising in (True, False):
        low = crossings(time, value, 0.2 * vdd, rising)
        high = crossings(time, value, 0.8 * vdd, rising)
        middle = crossings(time, value, 0.5 * vdd, rising)
        first, last = (low, high) if rising else (high, low)
        for point in middle:
            before = first[first <= point]
            after = last[last >= point]
            if before.size and after.size:
                result.append(after[0] - before[-1])
    return result


def powerup_edges(table, vdd, period, settle_cycles):
    """Output edges from a settled supply to the first oe rise, en released in between."""
    time = table["time"]
    supply = table["v(vdd_dut)"]
    mid = 0.5 * vdd

    # Start once the outbuf supply is within 5% of its final value
    powered = np.nonzero(supply >= SUPPLY_UP * vdd)[0]
    if powered.size == 0:
        raise BenchError("the outbuf supply never reaches %.3f V" % (SUPPLY_UP * vdd))
    start = time[powered[0]]
    if np.interp(start, time, table["v(en)"]) > mid or np.interp(start, time, table["v(oe)"]) > mid:
        raise BenchError("en or oe is already high when the outbuf supply comes up")

    # Stop at the first oe rise, with en released well before it
    oe_rise = crossings(time, table["v(oe)"], mid, True)
    if oe_rise.size == 0:
        raise BenchError("oe never rises")
    stop = oe_rise[0]
    en_rise = crossings(time, table["v(en)"], mid, True)
    released = en_rise[(en_rise > start) & (en_rise < stop)]
    if released.size == 0:
        raise BenchError("en does not rise between power-up and the first oe pulse")
    lead = (stop - released[0]) / period
    if lead < settle_cycles:
        raise BenchError("en rises %.1f periods before the first oe pulse, %g needed" % (lead, settle_cycles))
    progress("en released %.1f periods before oe" % lead)

    # Count crossings of half the outbuf's own supply on both outputs
    window = (time >= start) & (time < stop)
    count = 0
    for name in ("v(outp)", "v(outn)"):
        above = table[name][window] >= 0.5 * supply[window]
        count += int(np.count_nonzero(above[1:] != above[:-1]))
    return count


def measure(table, phases, settle_cycles=SETTLE_CYCLES):
    time = table["time"]
    vdd = float(np.median(table["v(vdd)"]))
    if not 1.0 < vdd < 2.5:
        raise BenchError("supply of %.3f V is not a bench supply" % vdd)
    mid = 0.5 * vdd

    # Find the clock period
    ck_rise = crossings(time, table["v(ck)"], mid, True)
    if ck_rise.size < 20:
        raise BenchError("ck has %d rising edges" % ck_rise.size)
    period = float(np.median(np.diff(ck_rise)))
    progress("clock period %.1f ps" % (period * 1e12))

    # Pair the enable edges
    oe_rise = crossings(time, table["v(oe)"], mid, True)
    oe_fall = crossings(time, table["v(oe)"], mid, False)
    pairs = []
    for rise in oe_rise:
        later = oe_fall[oe_fall > rise]
        if later.size:
            pairs.append((rise, later[0]))
    if len(pairs) < phases:
        raise BenchError("%d complete oe pulses, %d needed" % (len(pairs), phases))
    progress("%d oe pulses" % len(pairs))

    # Check the gating in each pulse
    settle = settle_cycles * period
    for number, (rise, fall) in enumerate(pairs):
        later = oe_rise[oe_rise > fall]
        following = later[0] if later.size else time[-1]
        for name in ("v(outp)", "v(outn)"):
            on = (time > rise + settle) & (time < fall)
            if len(crossings(time[on], table[name][on], mid, True)) == 0:
                raise BenchError("%s does not toggle in oe pulse %d" % (name, number))
            off = (time > fall + settle) & (time < following)
            if not np.any(off):
                raise BenchError("no quiet time after oe pulse %d" % number)
            level = table[name][off]
            if name == "v(outp)" and np.any(level > mid):
                raise BenchError("outp is not held low after oe pulse %d" % number)
            if name == "v(outn)" and np.any(level < mid):
                raise BenchError("outn is not held high after oe pulse %d" % number)

    # Find the shortest pulse on either output
    start = pairs[0][0]
    shortest = None
    edges = {}
    for name in ("v(outp)", "v(outn)"):
        widths, edges[name] = pulse_widths(time, table[name], vdd, start, time[-1])
        if widths:
            low = min(widths)
            shortest = low if shortest is None else min(shortest, low)
    if shortest is None:
        raise BenchError("no complete output pulse")

    # Find where the hold latch opens in each pulse
    hold_rise = crossings(time, table["v(xdut.hold)"], mid, True)
    opened = []
    for rise, fall in pairs:
        inside = hold_rise[(hold_rise > rise) & (hold_rise < fall)]
        if inside.size == 0:
            raise BenchError("the hold latch did not open in an oe pulse")
        opened.append(inside[0])

    # Average the supply current over whole cycles, one cycle after the latch opens
    charge = 0.0
    span = 0.0
    current = -table["i(vdut)"]
    for (rise, fall), start_at in zip(pairs, opened):
        cycles = ck_rise[(ck_rise > start_at + period) & (ck_rise < fall)]
        if cycles.size < 2:
            continue
        inside = (time >= cycles[0]) & (time <= cycles[-1])
        charge += integrate(current[inside], time[inside])
        span += time[inside][-1] - time[inside][0]
    if span <= 0:
        raise BenchError("no whole clock cycle with oe high")

    # Measure the delay from the first clock edge let through. en rises in the
    # low phase that began at the last ck fall, but it can cross after the
    # next ck rise at the pin because the internal clock lags.
    ck_fall = crossings(time, table["v(ck)"], mid, False)
    outp_rise = np.array([edge for edge, rising in edges["v(outp)"] if rising])
    delays = []
    for start_at in opened:
        low_phase = ck_fall[ck_fall < start_at]
        if low_phase.size == 0:
            raise BenchError("no ck fall before the latch opened")
        gated = ck_rise[ck_rise > low_phase[-1]]
        if gated.size == 0:
            raise BenchError("no clock edge after the latch opened")
        answer = outp_rise[outp_rise > gated[0]]
        if answer.size == 0:
            raise BenchError("outp did not follow the first gated clock edge")
        delays.append(answer[0] - gated[0])

    # Measure the crossing skew, outn minus outp, over the steady part of each pulse
    skews = []
    for (rise, fall), start_at in zip(pairs, opened):
        for edge, rising in edges["v(outp)"]:
            if not start_at + period < edge < fall:
                continue
            partner = np.array([other for other, other_rising in edges["v(outn)"]
                                if other_rising != rising])
            if partner.size == 0:
                continue
            skew = partner[np.argmin(np.abs(partner - edge))] - edge
            if abs(skew) < period / 4:
                skews.append(skew)
    if not skews:
        raise BenchError("outn never crosses opposite to outp")
    worst_skew = max(skews, key=abs)
    slopes = []
    for name in ("v(outp)", "v(outn)"):
        on = time >= start
        slopes += edge_times(time[on], table[name][on], vdd)

    # Count edges after power-up with oe low
    edges_at_powerup = powerup_edges(table, vdd, period, settle_cycles)

    return {
        "min_pulse_pct": 100.0 * shortest / period,
        "outbuf_ma": 1e3 * charge / span,
        "ck_to_out_ps": 1e12 * max(delays),
        "out_skew_ps": 1e12 * worst_skew,
        "edge_ps": 1e12 * max(slopes),
        "powerup_edges": edges_at_powerup,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--phases", type=int, default=16)
    parser.add_argument("--settle-cycles", type=float, default=SETTLE_CYCLES)
    options = parser.parse_args()
    if not options.dir:
        print("glitch_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        progress("reading %s" % options.dir)
        table = read_table(os.path.join(options.dir, "glitch.txt"))
        figures = measure(table, options.phases, options.settle_cycles)
    except BenchError as error:
        print("glitch_post: error: %s" % error, file=sys.stderr)
        return 1
    for name, value in figures.items():
        print("%s = %.4g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
