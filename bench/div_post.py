#!/usr/bin/env python3
"""Divider ratio, duty, strobes and delay from the div bench."""

import argparse
import os
import sys

import numpy as np

from benchlib import wrdata

COLUMNS = ["time", "v(ck)", "v(ck2)", "v(en)", "v(r0)", "v(r1)", "v(r2)",
           "v(fb)", "v(early)", "v(late)", "v(vdd)"]

# Whole fb periods that every code must show after en rises
MIN_PERIODS = 2

# Ring cycles after en falls before the hold check starts
HOLD_SETTLE_CYCLES = 2

# Hysteresis band of the edge finder, as shares of vdd
LOW = 0.3
HIGH = 0.7


class BenchError(Exception):
    pass


def progress(text):
    print("div_post: " + text, file=sys.stderr, flush=True)


def read_table(path):
    try:
        return wrdata.read(path, COLUMNS[1:], min_rows=10)
    except wrdata.WrdataError as error:
        raise BenchError(str(error)) from None


def edges(time, value, vdd, rising):
    """Mid-supply crossing times of full-swing edges in one direction.

    An edge counts only once the signal has gone from below 30% to above 70%
    of vdd (or back), so a runt or ringing near mid-supply is not an edge.
    """
    level = np.zeros(value.size, dtype=int)
    level[value < LOW * vdd] = -1
    level[value > HIGH * vdd] = 1
    known = np.nonzero(level)[0]
    if known.size < 2:
        return np.array([])
    states = level[known]
    start, end = (-1, 1) if rising else (1, -1)
    turns = np.nonzero((states[:-1] == start) & (states[1:] == end))[0]
    result = []
    middle = 0.5 * vdd
    for turn in turns:
        first = known[turn]
        last = known[turn + 1]
        v = value[first:last + 1]
        t = time[first:last + 1]
        if rising:
            index = np.nonzero((v[:-1] < middle) & (v[1:] >= middle))[0][-1]
        else:
            index = np.nonzero((v[:-1] >= middle) & (v[1:] < middle))[0][-1]
        share = (middle - v[index]) / (v[index + 1] - v[index])
        result.append(t[index] + share * (t[index + 1] - t[index]))
    return np.array(result)


def count_between(times, start, stop):
    """Number of times in the half-open interval (start, stop]."""
    return int(np.count_nonzero((times > start) & (times <= stop)))


def last_before(times, moment):
    earlier = times[times < moment]
    return earlier[-1] if earlier.size else None


def first_after(times, moment):
    later = times[times > moment]
    return later[0] if later.size else None


def read_code(table, moment, vdd):
    """Ratio code r2 r1 r0 from the bit levels at one moment."""
    code = 0
    for bit in range(3):
        level = float(np.interp(moment, table["time"], table["v(r%d)" % bit]))
        if LOW * vdd <= level <= HIGH * vdd:
            raise BenchError("r%d sits at %.2f V mid-segment" % (bit, level))
        if level > HIGH * vdd:
            code |= 1 << bit
    return code


def enable_windows(table, vdd):
    time = table["time"]
    rises = edges(time, table["v(en)"], vdd, True)
    falls = edges(time, table["v(en)"], vdd, False)
    windows = []
    for rise in rises:
        fall = first_after(falls, rise)
        windows.append((rise, fall if fall is not None else time[-1]))
    if not windows:
        raise BenchError("en never rises")
    lows = []
    start = time[0]
    for rise, fall in windows:
        lows.append((start, rise))
        start = fall
    if start < time[-1]:
        lows.append((start, time[-1]))
    return windows, lows


def check_window(signals, start, stop, code):
    """Errors, checked periods, delays and strobe offsets of one en-high window.

    The strobe offsets leave out the first fb edge after en rises, because
    the first ck2 edge follows en rather than ck.
    """
    ck, ck2, fb_rise, fb_fall, early, late = signals
    ratio = 8 + code
    high_cycles = ratio // 2
    errors = 0

    # check that div2 gives two ring cycles per ck2 cycle
    ck2_in = ck2[(ck2 > start) & (ck2 <= stop)]
    for a, b in zip(ck2_in[:-1], ck2_in[1:]):
        if count_between(ck, a, b) != 2:
            errors += 1

    rises = fb_rise[(fb_rise > start) & (fb_rise <= stop)]
    periods = 0
    delays = []
    offsets = []
    for this, following in zip(rises[:-1], rises[1:]):
        periods += 1
        cause = last_before(ck2, this)
        cause_next = last_before(ck2, following)
        if cause is None or cause <= start:
            errors += 1
            continue

        # count the period in ring cycles between the ck2 edges that launched fb
        if count_between(ck, cause, cause_next) != 2 * ratio:
            errors += 1

        # check the high time in ck2 cycles
        fall = first_after(fb_fall, this)
        if fall is None or fall > following or count_between(ck2, this, fall) != high_cycles:
            errors += 1

        # check early one ck2 cycle ahead, late one behind, one of each a period
        before = last_before(early, this)
        if before is None or count_between(ck2, before, this) != 1:
            errors += 1
        elif periods > 1:
            offsets.append(this - before)
        after = first_after(late, this)
        if after is None or count_between(ck2, this, after) != 1:
            errors += 1
        elif periods > 1:
            offsets.append(after - this)
        if count_between(early, this, following) != 1 or count_between(late, this, following) != 1:
            errors += 1

        launch = last_before(ck, cause)
        if launch is not None:
            delays.append(this - launch)

    # charge an error for each whole period missing
    if periods < MIN_PERIODS:
        errors += MIN_PERIODS - periods
    period2 = float(np.median(np.diff(ck2_in))) if ck2_in.size > 2 else float("nan")
    return errors, periods, delays, offsets, period2


def check_hold(table, lows, vdd, period):
    """Edges or wrong levels on ck2, fb, early and late while en is low."""
    time = table["time"]
    errors = 0
    for start, stop in lows:
        begin = start + HOLD_SETTLE_CYCLES * period if start > time[0] else start
        window = (time > begin) & (time < stop)
        if np.count_nonzero(window) < 2:
            continue
        for name in ("v(ck2)", "v(fb)", "v(early)", "v(late)"):
            if np.max(table[name][window]) > LOW * vdd:
                errors += 1
    return errors


def measure(table, codes, label):
    time = table["time"]
    vdd = float(np.median(table["v(vdd)"]))
    if not 1.0 < vdd < 2.5:
        raise BenchError("supply of %.3f V is not a bench supply" % vdd)

    ck = edges(time, table["v(ck)"], vdd, True)
    if ck.size < 20:
        raise BenchError("ck has %d rising edges" % ck.size)
    period = float(np.median(np.diff(ck)))
    progress("%s run, ring clock %.3f GHz" % (label, 1e-9 / period))

    signals = (ck,
               edges(time, table["v(ck2)"], vdd, True),
               edges(time, table["v(fb)"], vdd, True),
               edges(time, table["v(fb)"], vdd, False),
               edges(time, table["v(early)"], vdd, True),
               edges(time, table["v(late)"], vdd, True))

    windows, lows = enable_windows(table, vdd)
    result = {"errors": 0, "periods": 0, "offsets": [], "windows": {}, "period": period}
    seen = set()
    for start, stop in windows:
        code = read_code(table, 0.5 * (start + stop), vdd)
        if code > 4:
            raise BenchError("code %d is outside 0 to 4" % code)
        seen.add(code)
        errors, periods, delays, offsets, period2 = check_window(signals, start, stop, code)
        progress("%s run, r %d, %d whole fb periods, %d errors" % (label, code, periods, errors))
        result["errors"] += errors
        result["periods"] += periods
        result["offsets"] += [abs(offset - period2) for offset in offsets]
        result["windows"][code] = (start, stop, delays, signals[2])
    missing = sorted(set(codes) - seen)
    if missing:
        raise BenchError("%s run never applies code %s" % (label, " ".join(map(str, missing))))

    hold = check_hold(table, lows, vdd, period)
    progress("%s run, %d hold errors" % (label, hold))
    result["hold"] = hold
    return result


def parse_codes(text):
    try:
        return [int(code) for code in text.split(",")]
    except ValueError:
        raise BenchError("codes %r are not a comma-separated list" % text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", help="table of the top-frequency run")
    parser.add_argument("--codes", default="0,1,2,3,4",
                        help="codes that the run must apply, comma separated")
    args = parser.parse_args(argv)

    path = args.table or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "div_top.txt")
    try:
        codes = parse_codes(args.codes)
        top = measure(read_table(path), codes, "top")
    except BenchError as error:
        print("div_post: failed, %s" % error, file=sys.stderr)
        return 1

    print("ratio_errors = %d" % top["errors"])
    print("checked_periods = %d" % top["periods"])
    print("hold_errors = %d" % top["hold"])
    print("top_freq_ghz = %.3f" % (1e-9 / top["period"]))

    # Time the delay at the highest code applied. A divider that places no fb
    # edge or strobe has already been charged in ratio_errors.
    last = max(top["windows"])
    delays = top["windows"][last][2]
    if delays:
        print("div_delay_ps = %.1f" % (float(np.mean(delays)) * 1e12))
    else:
        progress("no fb edge to time at r %d" % last)
    if top["offsets"]:
        print("strobe_skew_ps = %.1f" % (max(top["offsets"]) * 1e12))
    else:
        progress("no strobe was placed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
