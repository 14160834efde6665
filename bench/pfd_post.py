#!/usr/bin/env python3
# Phase detector bench figures

import os
import sys

import numpy

from benchlib import MeasureError, waves, wrdata

# Schedule of bench/pfd.sp. Cycle k has its ref edge at EDGES[k].
EDGES = (5e-9, 20e-9, 40e-9, 60e-9, 67.5e-9, 75e-9, 82.5e-9, 90e-9, 100e-9, 105e-9, 125e-9)
REFERENCE_PERIOD = 20e-9
RESET_CYCLE = 2
GAIN_CYCLES = {-50: 3, -10: 4, 0: 1, 10: 5, 50: 6}
GAIN_NAMES = {-50: "net_m50_ps", -10: "net_m10_ps", 0: "net_zero_ps", 10: "net_p10_ps", 50: "net_p50_ps"}
LIMITED_CYCLE = 7
UNLIMITED_CYCLE = 9
SUPPLY_CYCLES = (1, 2)

# Windows around a cycle's ref edge
BEFORE = 2e-9
AFTER = 5e-9
CHARGE_BEFORE = 2e-9
CHARGE_AFTER = 8e-9
SUPPLY_BEFORE = 5e-9

VECTORS = ("v(vdd)", "v(up)", "v(dn)", "i(vhold)", "i(vpfd)")


def edge_time(cycle):
    return EDGES[cycle]


def load(path):
    return wrdata.read(path, VECTORS, min_rows=10)


def pulses(data, name, level, start, stop):
    return waves.pulses(data["time"], data[name], level, start, stop, name)


def one_pulse(data, name, level, start, stop):
    return waves.one_pulse(data["time"], data[name], level, start, stop, name)


def net_width(data, level, cycle):
    """Width of up minus width of dn around one ref edge."""
    start, stop = edge_time(cycle) - BEFORE, edge_time(cycle) + AFTER
    up = pulses(data, "v(up)", level, start, stop)
    down = pulses(data, "v(dn)", level, start, stop)
    if not up or not down:
        raise MeasureError(f"cycle {cycle} lacks an up or a dn pulse")
    return sum(fall - rise for rise, fall in up) - sum(fall - rise for rise, fall in down)


def integral(data, name, start, stop):
    return waves.integral(data["time"], data[name], start, stop)


def deadzone(gain):
    """Phase error lost around zero, from the +-10 ps points, assuming unit gain outside."""
    return max(0.0, 10.0 - (gain[10] - gain[-10]) / 2)


def linearity(gain):
    """Largest departure of the net width from the phase error, about the zero point."""
    return max(abs(gain[error] - gain[0] - error) for error in gain)


def figures(data):
    level = float(numpy.median(data["v(vdd)"])) / 2
    if not 0.5 < level < 1.5:
        raise MeasureError(f"supply of {2 * level:.3f} V is not plausible")
    result = {}

    print("pfd_post measuring the reset pulse")
    start, stop = edge_time(RESET_CYCLE) - BEFORE, edge_time(RESET_CYCLE) + AFTER
    up = one_pulse(data, "v(up)", level, start, stop)
    down = one_pulse(data, "v(dn)", level, start, stop)
    result["reset_ps"] = waves.overlap(up, down) * 1e12

    print("pfd_post measuring net widths against phase error")
    gain = {error: net_width(data, level, cycle) * 1e12 for error, cycle in GAIN_CYCLES.items()}
    for error, name in GAIN_NAMES.items():
        result[name] = gain[error]
    result["deadzone_ps"] = deadzone(gain)
    result["linearity_ps"] = linearity(gain)

    print("pfd_post measuring the pulses after a missing ref edge")
    edge = edge_time(LIMITED_CYCLE)
    rise, fall = one_pulse(data, "v(dn)", level, edge - BEFORE, edge + AFTER)
    result["limited_pulse_ns"] = (fall - rise) * 1e9
    result["missing_edge_charge_fc"] = integral(data, "i(vhold)", edge - CHARGE_BEFORE, edge + CHARGE_AFTER) * 1e15
    edge = edge_time(UNLIMITED_CYCLE)
    rise, fall = one_pulse(data, "v(dn)", level, edge - BEFORE, edge_time(UNLIMITED_CYCLE + 1) + AFTER)
    result["unlimited_pulse_ns"] = (fall - rise) * 1e9

    print("pfd_post measuring the supply current")
    start = edge_time(SUPPLY_CYCLES[0]) - SUPPLY_BEFORE
    stop = start + len(SUPPLY_CYCLES) * REFERENCE_PERIOD
    result["supply_ua"] = -integral(data, "i(vpfd)", start, stop) / (stop - start) * 1e6
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set")
        data = load(os.path.join(folder, "pfd.dat"))
        print(f"pfd_post read {len(data['time'])} time points")
        result = figures(data)
    except MeasureError as error:
        sys.exit(f"pfd_post: {error}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
