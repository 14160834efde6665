#!/usr/bin/env python3
# Pulse limit margin figures

import os
import sys

import numpy

from benchlib import MeasureError, wrdata
from pfd_post import one_pulse

# Schedule of bench/limit.sp. Cycle k has its ref edge at FIRST_EDGE + k * PERIOD.
FIRST_EDGE = 5e-9
PERIOD = 10e-9
UP_LOCKED_CYCLE = 1
DN_LOCKED_CYCLE = 2
DN_LIMITED_CYCLE = 3
UP_LIMITED_CYCLE = 5

# Window around a cycle's ref edge
BEFORE = 4e-9
AFTER = 4e-9

VECTORS = ("v(vdd)", "v(up)", "v(dn)")


def window(cycle):
    edge = FIRST_EDGE + cycle * PERIOD
    return edge - BEFORE, edge + AFTER


def width(data, name, level, cycle):
    rise, fall = one_pulse(data, name, level, *window(cycle))
    return fall - rise


def locked_widths(data, level, cycle, longer):
    """Widths of both pulses of a locked cycle; the named one must be the longer."""
    widths = {name: width(data, name, level, cycle) for name in ("v(up)", "v(dn)")}
    shorter = "v(dn)" if longer == "v(up)" else "v(up)"
    if widths[longer] <= widths[shorter]:
        raise MeasureError(f"in cycle {cycle} {longer} is not longer than {shorter}, so the schedule is wrong")
    return widths[longer]


def figures(data):
    level = float(numpy.median(data["v(vdd)"])) / 2
    if not 0.5 < level < 1.5:
        raise MeasureError(f"supply of {2 * level:.3f} V is not plausible")

    # Measure the longest locked pulse of each side
    print("limit_post measuring the locked pulses")
    up_locked = locked_widths(data, level, UP_LOCKED_CYCLE, "v(up)")
    dn_locked = locked_widths(data, level, DN_LOCKED_CYCLE, "v(dn)")

    # Measure the pulses cut by the limit
    print("limit_post measuring the limited pulses")
    up_limited = width(data, "v(up)", level, UP_LIMITED_CYCLE)
    dn_limited = width(data, "v(dn)", level, DN_LIMITED_CYCLE)

    return {
        "up_locked_ps": up_locked * 1e12,
        "dn_locked_ps": dn_locked * 1e12,
        "up_limited_ps": up_limited * 1e12,
        "dn_limited_ps": dn_limited * 1e12,
        "margin_ps": min(up_limited - up_locked, dn_limited - dn_locked) * 1e12,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set")
        data = wrdata.read(os.path.join(folder, "limit.dat"), VECTORS, min_rows=10)
        print(f"limit_post read {len(data['time'])} time points")
        result = figures(data)
    except MeasureError as error:
        sys.exit(f"limit_post: {error}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
