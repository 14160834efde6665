#!/usr/bin/env python3
# Charge pump bench figures

import os
import sys

import numpy as np

from benchlib import wrdata

# Current into the filter node (vctrl) is positive throughout. The deck holds
# vctrl with vhold, whose positive terminal takes exactly that current.

PERIOD = 20e-9
SWEEP_LOW = 0.4
SWEEP_HIGH = 1.4
SPOTS = ((0.4, "04"), (0.9, "09"), (1.4, "14"))
LEAST_PUMP_CURRENT = 5e-6
MIN_CYCLES = 3


class BenchError(Exception):
    pass


def read_table(path, columns, scale, min_rows=5):
    try:
        return wrdata.read(path, columns, scale=scale, min_rows=min_rows)
    except wrdata.WrdataError as error:
        raise BenchError(str(error)) from None


def check_sweep(path, vctrl):
    """The sweep must rise and cover the whole control range."""
    if np.any(np.diff(vctrl) <= 0):
        raise BenchError(f"{path} is not a rising sweep")
    if vctrl[0] > SWEEP_LOW + 1e-3 or vctrl[-1] < SWEEP_HIGH - 1e-3:
        raise BenchError(f"{path} covers {vctrl[0]:.3f} to {vctrl[-1]:.3f} V, not 0.4 to 1.4 V")


def read_sweep(folder, name, columns):
    path = os.path.join(folder, name)
    table = read_table(path, columns, "v-sweep")
    check_sweep(path, table["v-sweep"])
    return table


def value_at(x, y, where):
    if where < x[0] - 1e-9 or where > x[-1] + 1e-9:
        raise BenchError(f"{where} V lies outside the sweep")
    return float(np.interp(where, x, y))


def largest_magnitude(y):
    """The entry of largest magnitude, with its sign."""
    return float(y[np.argmax(np.abs(y))])


def cycle_charge(time, current, period=PERIOD):
    """Charge over the last whole period of a transient, trapezoidal."""
    if np.any(np.diff(time) < 0):
        raise BenchError("transient time does not rise")
    if time[-1] - time[0] < MIN_CYCLES * period:
        raise BenchError(f"transient spans {time[-1] - time[0]:.3g} s, under {MIN_CYCLES} periods")
    start = time[-1] - period
    inside = time > start
    t = np.concatenate(([start], time[inside]))
    i = np.concatenate(([np.interp(start, time, current)], current[inside]))
    return float(np.sum(np.diff(t) * (i[1:] + i[:-1]) / 2))


def sweep_figures(folder):
    """Figures of the four DC sweeps, with the pump currents at the spots."""
    idle = read_sweep(folder, "pump_idle.txt", ["i(vhold)", "v(xdut.vdump)", "i(vpump)", "i(vrep)", "i(vbias)"])
    holdover = read_sweep(folder, "pump_holdover.txt", ["i(vhold)"])
    up = read_sweep(folder, "pump_up.txt", ["i(vhold)"])
    down = read_sweep(folder, "pump_dn.txt", ["i(vhold)"])

    # refuse a run whose pump carries no current
    vctrl = up["v-sweep"]
    iup = {tag: value_at(vctrl, up["i(vhold)"], where) for where, tag in SPOTS}
    idn = {tag: -value_at(down["v-sweep"], down["i(vhold)"], where) for where, tag in SPOTS}
    for name, spot in (("up", iup), ("dn", idn)):
        if min(spot.values()) < LEAST_PUMP_CURRENT:
            raise BenchError(f"{name} current {min(spot.values()):.3g} A is too small, so the pump is not biased")

    # idle and holdover leakage
    leak_idle = largest_magnitude(idle["i(vhold)"])
    leak_holdover = largest_magnitude(holdover["i(vhold)"])
    result = [
        ("idle_leak_na", max(abs(leak_idle), abs(leak_holdover)) * 1e9),
        ("idle_leak_idle_na", abs(leak_idle) * 1e9),
        ("idle_leak_holdover_na", abs(leak_holdover) * 1e9),
        ("idle_leak_idle_signed_na", leak_idle * 1e9),
        ("idle_leak_holdover_signed_na", leak_holdover * 1e9),
    ]

    # dump follower offset, vctrl - vdump
    offset = idle["v-sweep"] - idle["v(xdut.vdump)"]
    result.append(("vdump_offset_mv", float(np.max(np.abs(offset))) * 1e3))
    for where, tag in SPOTS:
        result.append((f"vdump_offset_mv_{tag}", value_at(idle["v-sweep"], offset, where) * 1e3))

    # pump currents
    for where, tag in SPOTS:
        result.append((f"iup_ua_{tag}", iup[tag] * 1e6))
    for where, tag in SPOTS:
        result.append((f"idn_ua_{tag}", idn[tag] * 1e6))

    # supply currents at mid-range, drawn from vdd
    for column, name in (("i(vpump)", "supply_pump_ua"), ("i(vrep)", "supply_cpbias_ua"), ("i(vbias)", "supply_cgmbias_ua")):
        result.append((name, -value_at(idle["v-sweep"], idle[column], 0.9) * 1e6))

    return result, iup, idn


def figures(folder, sweeps_only=False):
    """Every figure of the bench as (name, value), in print order."""
    result, iup, idn = sweep_figures(folder)
    if sweeps_only:
        return result

    # charge of one locked cycle
    phase = []
    for where, tag in SPOTS:
        path = os.path.join(folder, f"pump_lock_{tag}.txt")
        lock = read_table(path, ["i(vhold)"], "time", min_rows=50)
        charge = cycle_charge(lock["time"], lock["i(vhold)"])
        result.append((f"qlock_fc_{tag}", charge * 1e15))
        icp = (iup[tag] + idn[tag]) / 2
        phase.append(abs(charge) / icp)
    result.append(("static_phase_est_ps", max(phase) * 1e12))
    return result


def main(arguments):
    sweeps_only = arguments == ["--sweeps"]
    if arguments and not sweeps_only:
        print(f"pump_post: unknown arguments {' '.join(arguments)}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("pump_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    print(f"pump_post: reading {folder}" + (", sweeps only" if sweeps_only else ""))
    try:
        found = figures(folder, sweeps_only)
    except BenchError as error:
        print(f"pump_post: {error}", file=sys.stderr)
        return 1
    for name, value in found:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
