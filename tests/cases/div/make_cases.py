#!/usr/bin/env python3
"""Synthetic div bench tables."""

import os

import numpy as np

COLUMNS = ["time", "v(ck)", "v(ck2)", "v(en)", "v(r0)", "v(r1)", "v(r2)",
           "v(fb)", "v(early)", "v(late)", "v(vdd)"]

VDD = 1.8
PERIOD = 800e-12
DIV2_DELAY = 150e-12
FB_DELAY = 350e-12


class Wave:
    """Piecewise-linear signal built from edges with a fixed ramp."""

    def __init__(self, ramp, start=0.0):
        self.ramp = ramp
        self.points = [(0.0, start)]

    def set(self, moment, value):
        last = self.points[-1][1]
        if value == last:
            return
        half = 0.5 * self.ramp
        self.points.append((moment - half, last))
        self.points.append((moment + half, value))

    def times(self):
        return [point[0] for point in self.points]

    def sample(self, grid):
        times = np.array(self.times())
        values = np.array([point[1] for point in self.points])
        return np.interp(grid, times, values)


def build(code, early_delay=338e-12, late_delay=354e-12, hold=8, first_late=0.0):
    """One en window at one code, an ideal divider with fixed delays.

    first_late holds back the first ck2 edge, as when en rises while ck is high.
    """
    ratio = 8 + code
    high = ratio // 2
    rise_en = hold * PERIOD + 0.25 * PERIOD
    fall_en = rise_en + (4 * ratio + 7) * PERIOD
    stop = fall_en + hold * PERIOD

    # sources
    ck = Wave(40e-12)
    count = int(stop / PERIOD)
    for cycle in range(1, count):
        ck.set(cycle * PERIOD, VDD)
        ck.set(cycle * PERIOD + 0.5 * PERIOD, 0.0)
    en = Wave(50e-12)
    en.set(rise_en, VDD)
    en.set(fall_en, 0.0)
    bits = [Wave(50e-12, VDD if (code >> bit) & 1 else 0.0) for bit in range(3)]

    # div2 toggles on every ring rise while en is high
    ck2 = Wave(40e-12)
    first = int(np.ceil(rise_en / PERIOD))
    launches = []
    cycle = first
    while cycle * PERIOD < fall_en:
        moment = cycle * PERIOD + DIV2_DELAY + (first_late if cycle == first else 0.0)
        ck2.set(moment, VDD if (cycle - first) % 2 == 0 else 0.0)
        if (cycle - first) % 2 == 0:
            launches.append(moment)
        cycle += 1
    ck2.set(fall_en + DIV2_DELAY, 0.0)

    # counter, early high for the first half of each count
    early = Wave(60e-12)
    fb = Wave(60e-12)
    late = Wave(60e-12)
    for index, launch in enumerate(launches):
        if launch + 0.5 * PERIOD > fall_en:
            break
        level = lambda k: VDD if k >= 0 and k % ratio < high else 0.0
        early.set(launch + early_delay, level(index))
        fb.set(launch + FB_DELAY, level(index - 1))
        late.set(launch + late_delay, level(index - 2))
    for wave in (early, fb, late):
        wave.set(fall_en + 100e-12, 0.0)

    waves = [ck, ck2, en] + bits + [fb, early, late]
    grid = sorted(set(round(t, 15) for wave in waves for t in wave.times()) | {stop})
    grid = np.array([t for t in grid if 0.0 <= t <= stop])
    columns = [grid] + [wave.sample(grid) for wave in waves]
    columns.append(np.full(grid.size, VDD))
    return np.column_stack(columns)


def write(path, table, names=COLUMNS):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in table:
            handle.write(" ".join("%.7g" % value for value in row) + "\n")


def main():
    folder = os.path.dirname(os.path.abspath(__file__))
    cases = {
        "good_r2.txt": build(2),
        "good_r3.txt": build(3),
        "good_r4.txt": build(4),
        # early 20 ps short of one ck2 cycle and late 4 ps over, then the other way round
        "skew_early_r4.txt": build(4, early_delay=370e-12, late_delay=354e-12),
        "skew_late_r4.txt": build(4, early_delay=346e-12, late_delay=330e-12),
        # first ck2 edge 100 ps late, so the first early leads fb by 88 ps less than a ck2 cycle
        "late_start_r4.txt": build(4, first_late=100e-12),
    }
    for name, table in cases.items():
        print("writing " + name)
        write(os.path.join(folder, name), table)

    print("writing missing_column.txt")
    write(os.path.join(folder, "missing_column.txt"), cases["good_r4.txt"][:200, :-1], COLUMNS[:-1])
    print("writing garbled.txt")
    with open(os.path.join(folder, "garbled.txt"), "w") as handle:
        handle.write(" ".join(COLUMNS) + "\n")
        handle.write("0 0 0 0 0 0 0 0 0 0 1.8\n")
        handle.write("1e-12 1.8 0 0 0 0 ngspice stopped: timestep too small\n")


if __name__ == "__main__":
    main()
