#!/usr/bin/env python3
# Synthetic limit bench waveforms

import os

import numpy

FOLDER = os.path.dirname(os.path.abspath(__file__))
VDD = 1.8
EDGE = 20e-12
FIRST_EDGE = 5e-9
PERIOD = 10e-9
START = 300e-12
RESET = 270e-12
STOP = 60e-9


def edge_time(cycle):
    return FIRST_EDGE + cycle * PERIOD + START


def trapezoid(pulses):
    points = [(0.0, 0.0)]
    for rise, width in pulses:
        fall = rise + width
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD), (fall - EDGE / 2, VDD), (fall + EDGE / 2, 0.0)]
    return points


def schedule(up_locked, dn_locked, up_limited, dn_limited):
    """Pulses of each cycle as (rise, width), following bench/limit.sp."""
    up = [(edge_time(0), RESET), (edge_time(1), up_locked), (edge_time(2), RESET),
          (edge_time(4), RESET), (edge_time(5), up_limited)]
    down = [(edge_time(0), RESET), (edge_time(1), RESET), (edge_time(2), dn_locked),
            (edge_time(3), dn_limited), (edge_time(4), RESET)]
    return up, down


def write(name, widths, stop=STOP, flat_down=False, drop=None, garble=False, swap=False):
    up, down = schedule(*[width * 1e-12 for width in widths])
    if swap:
        up[1:3], down[1:3] = down[1:3], up[1:3]
    signals = {"v(up)": trapezoid(up), "v(dn)": trapezoid([] if flat_down else down)}
    times = sorted({0.0, stop} | {t for points in signals.values() for t, _ in points if t <= stop})
    times = numpy.array(times)
    columns = {"time": times, "v(vdd)": numpy.full(len(times), VDD)}
    for key, points in signals.items():
        columns[key] = numpy.interp(times, [t for t, _ in points], [v for _, v in points])
    names = [key for key in ("time", "v(vdd)", "v(up)", "v(dn)") if key != drop]
    folder = os.path.join(FOLDER, name)
    os.makedirs(folder, exist_ok=True)
    lines = [" ".join(names)]
    for row in range(len(times)):
        lines.append(" ".join(f"{columns[key][row]:.12g}" for key in names))
    if garble:
        lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    with open(os.path.join(folder, "limit.dat"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("wrote " + name)


def main():
    # Widths in ps: up locked, dn locked, up limited, dn limited
    write("up_worse", (420, 400, 600, 650))
    write("dn_worse", (400, 420, 650, 600))
    write("cut", (600, 400, 600, 650))

    # Inputs that must stop the script
    write("swapped", (420, 400, 600, 650), swap=True)
    write("short", (420, 400, 600, 650), stop=48e-9)
    write("flat", (420, 400, 600, 650), flat_down=True)
    write("nocolumn", (420, 400, 600, 650), drop="v(dn)")
    write("garbled", (420, 400, 600, 650), garble=True)


if __name__ == "__main__":
    main()
