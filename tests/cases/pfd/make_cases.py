#!/usr/bin/env python3
# Synthetic pfd bench waveforms

import os

import numpy

FOLDER = os.path.dirname(os.path.abspath(__file__))
VDD = 1.8
EDGE = 20e-12
EDGES = (5e-9, 20e-9, 40e-9, 60e-9, 67.5e-9, 75e-9, 82.5e-9, 90e-9, 100e-9, 105e-9, 125e-9)
CYCLES = len(EDGES)

# Net widths (up minus dn) written into the gain cycles, in ps
NET = {3: -45.0, 4: -7.0, 1: 2.0, 5: 9.0, 6: 56.0}
BASE_WIDTH = 250e-12
START = 300e-12


def edge_time(cycle):
    return EDGES[cycle]


def trapezoid(pulses, high):
    """Breakpoints of pulses given by their mid-edge times."""
    points = [(0.0, 0.0)]
    for rise, fall in pulses:
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, high), (fall - EDGE / 2, high), (fall + EDGE / 2, 0.0)]
    return points


def schedule(reset_up, reset_down):
    up, down = [], []
    for cycle in range(CYCLES):
        edge = edge_time(cycle) + START
        if cycle == 2:
            up.append((edge + reset_up[0], edge + reset_up[1]))
            down.append((edge + reset_down[0], edge + reset_down[1]))
        elif cycle in NET:
            net = NET[cycle] * 1e-12
            up.append((edge, edge + BASE_WIDTH + max(net, 0.0)))
            down.append((edge, edge + BASE_WIDTH + max(-net, 0.0)))
        elif cycle == 7:
            down.append((edge, edge + 700e-12))
        elif cycle == 8 or cycle == 10:
            up.append((edge, edge + BASE_WIDTH))
        elif cycle == 9:
            down.append((edge, edge_time(10) + START + BASE_WIDTH))
        else:
            up.append((edge, edge + BASE_WIDTH))
            down.append((edge, edge + BASE_WIDTH))
    return up, down


def currents():
    # Pump pulses of -60 uA for 0.7 ns at the missing edge and +60 uA for
    # 0.25 ns just before the charge window, which starts 2 ns before the edge.
    hold = trapezoid([(edge_time(7) + START, edge_time(7) + START + 700e-12)], -60e-6)
    hold += trapezoid([(edge_time(7) - 3e-9, edge_time(7) - 3e-9 + 250e-12)], 60e-6)[1:]
    hold.sort()
    # Detector supply: -30 uA plus a spike of 0.02 pC times the cycle number.
    supply = [(0.0, -30e-6)]
    for cycle in range(CYCLES):
        middle = edge_time(cycle) + START
        peak = -30e-6 - cycle * 0.02e-12 / 100e-12
        supply += [(middle - 50e-12, -30e-6), (middle, -30e-6 + (peak + 30e-6) * 2), (middle + 50e-12, -30e-6)]
    return hold, supply


def write(name, reset_up, reset_down, stop=132e-9, flat_down=False, drop=None, garble=False):
    up, down = schedule(reset_up, reset_down)
    signals = {"v(up)": trapezoid(up, VDD), "v(dn)": trapezoid([] if flat_down else down, VDD)}
    signals["i(vhold)"], signals["i(vpfd)"] = currents()
    times = sorted({0.0, stop} | {t for points in signals.values() for t, _ in points if t <= stop})
    times = numpy.array(times)
    columns = {"time": times, "v(vdd)": numpy.full(len(times), VDD)}
    for key, points in signals.items():
        columns[key] = numpy.interp(times, [t for t, _ in points], [v for _, v in points])
    names = [key for key in ("time", "v(vdd)", "v(up)", "v(dn)", "i(vhold)", "i(vpfd)") if key != drop]
    folder = os.path.join(FOLDER, name)
    os.makedirs(folder, exist_ok=True)
    lines = [" ".join(names)]
    for row in range(len(times)):
        lines.append(" ".join(f"{columns[key][row]:.12g}" for key in names))
    if garble:
        lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    with open(os.path.join(folder, "pfd.dat"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main():
    # Reset pulses cross over: up rises first in one case, dn in the other.
    print("writing known")
    write("known", (0.0, 240e-12), (30e-12, 280e-12))
    print("writing swapped")
    write("swapped", (30e-12, 280e-12), (0.0, 240e-12))
    print("writing short")
    write("short", (0.0, 240e-12), (30e-12, 280e-12), stop=128e-9)
    print("writing flat")
    write("flat", (0.0, 240e-12), (30e-12, 280e-12), flat_down=True)
    print("writing nocolumn")
    write("nocolumn", (0.0, 240e-12), (30e-12, 280e-12), drop="i(vhold)")
    print("writing garbled")
    write("garbled", (0.0, 240e-12), (30e-12, 280e-12), garble=True)


if __name__ == "__main__":
    main()
