#!/usr/bin/env python3
"""Synthetic block tables for tests/test_blocks.py"""

import math
import shutil
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent.parent / "bench"))
import blocks  # noqa: E402

VDD = 1.8
RAMP = 40e-12

# Detector case: unequal currents, so that a swapped up and dn shows
ICP_UP = 60e-6
ICP_DN = 50e-6
RESET = 250e-12
LIMITED = 600e-12
ERRORS = [-1e-9, -50e-12, -10e-12, 0.0, 10e-12, 50e-12, 1e-9]
CYCLE_VOLTS = [0.4, 1.4]
DEAD_ZONE = 4e-12

# Divider case, N = 24 at 1.2 GHz
RING_PERIOD = 1 / 1.2e9
DIV2_DELAY = 150e-12
FB_DELAY = 350e-12

# Ring case, settling as the ring does after its operating point
RING_HZ = 1.25e9
RING_SETTLE_SHARE = 0.05
RING_TAU = 1.5e-9

# Filter case
FILTER = (7000.0, 45e-12, 3e-12)


class Wave:
    """Piecewise-linear signal built from level changes with a fixed ramp."""

    def __init__(self, start=0.0, ramp=RAMP):
        self.ramp = ramp
        self.points = [(0.0, start)]

    def set(self, moment, value):
        last = self.points[-1][1]
        if value == last:
            return
        self.points.append((moment - self.ramp / 2, last))
        self.points.append((moment + self.ramp / 2, value))

    def pulse(self, rise, fall, high=VDD):
        self.set(rise, high)
        self.set(fall, 0.0)

    def times(self):
        return [t for t, _ in self.points]

    def at(self, grid):
        t, v = zip(*self.points)
        return np.interp(grid, t, v)


def write_table(path, scale, columns, grid):
    path.parent.mkdir(parents=True, exist_ok=True)
    names = [scale] + list(columns)
    rows = [names] + [[f"{grid[k]:.12e}"] + [f"{columns[name][k]:.12e}" for name in columns]
                      for k in range(len(grid))]
    path.write_text("\n".join(" ".join(row) for row in rows) + "\n")


def union(*waves, stop):
    grid = sorted(set(t for wave in waves for t in wave.times()) | {stop})
    return np.array([t for t in grid if 0 <= t <= stop])


# Detector run with the bench's plan. The net width loses DEAD_ZONE around zero
# when dead is set, and the missing edge's dn pulse is cut after LIMITED unless
# the limit is broken, when it lasts until the next reference edge.
def detector_case(dead=False, broken_limit=False, swap=False):
    plan, edges, ref_edges, fb_edges, limit_rise, hold = blocks.detector_plan(
        ERRORS, CYCLE_VOLTS, 0.9, True)
    ref, fb, up, down = Wave(), Wave(), Wave(), Wave()
    extra = Wave(ramp=1e-12)
    for k, (edge, (kind, error, volts)) in enumerate(zip(edges, plan)):
        t_fb = edge + error
        if kind != "missing":
            ref.pulse(edge, edge + 10e-9)
        fb.pulse(t_fb, t_fb + 10e-9)
        if kind == "missing":
            end = edges[k + 1] + RESET if broken_limit else t_fb + LIMITED
            down.pulse(t_fb, end)
            continue
        if plan[k - 1][0] == "missing":
            up.pulse(edge, edge + RESET)
            continue
        shrink = DEAD_ZONE if dead and 0 < abs(error) <= 3 * DEAD_ZONE else 0.0
        shown = error - math.copysign(shrink, error) if error else 0.0
        clear = max(edge, edge + shown) + RESET
        up.pulse(edge, clear)
        down.pulse(edge + shown, clear)
        if kind == "cycle":
            # 1 ns blip of the switch-on charge, 2 fC a volt above 0.9 V
            blip = 2e-15 * (volts - 0.9) / 1e-9
            extra.pulse(edge + 5e-9, edge + 6e-9, high=blip)
    stop = edges[-1] + blocks.REF_PERIOD - blocks.PFD_LEAD
    grid = union(ref, fb, up, down, extra, stop=stop)
    v_up, v_dn = up.at(grid), down.at(grid)
    current = ICP_UP * v_up / VDD - ICP_DN * v_dn / VDD + extra.at(grid)
    if swap:
        v_up, v_dn = v_dn, v_up
    return grid, {"v(up)": v_up, "v(dn)": v_dn, "i(vhold)": current, "v(ref)": ref.at(grid), "v(fb)": fb.at(grid)}


# Divider run at N = 24 from en at 0: early, fb and late one ck2 cycle apart
def divider_case(swap=False, short=False):
    ck, ck2, fb, early, late = Wave(), Wave(), Wave(), Wave(), Wave()
    cycles = 130
    for k in range(cycles):
        ck.pulse(k * RING_PERIOD, (k + 0.5) * RING_PERIOD)
    ck2_edges = [k * RING_PERIOD + DIV2_DELAY for k in range(0, cycles, 2)]
    for k, edge in enumerate(ck2_edges):
        ck2.pulse(edge, edge + RING_PERIOD)
    count = 12
    starts = [2, 2 + count, 2 + 2 * count, 2 + 3 * count, 2 + 4 * count]
    if short:
        starts = [2, 2 + count, 2 + 2 * count - 1, 2 + 3 * count - 1, 2 + 4 * count - 1]
    for start in starts:
        if start + 7 >= len(ck2_edges):
            break
        for wave, offset in ((early, -1), (fb, 0), (late, 1)):
            if swap and wave is not fb:
                offset = -offset
            rise = ck2_edges[start + offset] + FB_DELAY
            wave.pulse(rise, rise + 6 * 2 * RING_PERIOD)
    stop = (cycles - 1) * RING_PERIOD
    grid = union(ck, ck2, fb, early, late, stop=stop)
    return grid, {"v(ck)": ck.at(grid), "v(ck2)": ck2.at(grid), "v(fb)": fb.at(grid),
                  "v(early)": early.at(grid), "v(late)": late.at(grid)}


# Ring whose frequency settles as f (1 + share exp(-t / tau)), edges by the phase integral
def ring_case(hz=RING_HZ, share=RING_SETTLE_SHARE, stop=12e-9):
    def phase(t):
        return hz * (t + share * RING_TAU * (1 - math.exp(-t / RING_TAU)))

    wave = Wave(ramp=30e-12)
    cycle, t = 0, 0.0
    while True:
        # find the time of each half cycle by bisection
        for target, level in ((cycle + 0.25, VDD), (cycle + 0.75, 0.0)):
            low, high = t, t + 2 / hz
            for _ in range(80):
                middle = (low + high) / 2
                low, high = (middle, high) if phase(middle) < target else (low, middle)
            t = (low + high) / 2
            if t > stop - 50e-12:
                grid = union(wave, stop=stop)
                return grid, {"v(ck)": wave.at(grid)}
            wave.set(t, level)
        cycle += 1


def filter_case(points=31):
    resistance, c1, c2 = FILTER
    frequency = np.logspace(3, 10, points)
    omega = 2 * math.pi * frequency
    admittance = 1j * omega * c2 + 1 / (resistance + 1 / (1j * omega * c1))
    return frequency, {"yre": admittance.real, "yim": admittance.imag}


def pump_case(dead=False):
    sweep = np.round(np.arange(0.3, 1.5001, 0.01), 6)
    up = 60e-6 - 4e-6 * (sweep - 0.9)
    down = -(55e-6 + 6e-6 * (sweep - 0.9))
    if dead:
        up, down = up * 1e-3, down * 1e-3
    tables = {
        "idle": 2e-9 * (sweep - 0.9),
        "up": up,
        "dn": down,
        "preset": (0.9 - sweep) / 5400.0,
    }
    return sweep, tables


def main():
    print("make_cases: detector runs")
    for name, options in (("known", {}), ("dead_zone", {"dead": True}),
                          ("broken_limit", {"broken_limit": True}), ("swapped", {"swap": True})):
        grid, columns = detector_case(**options)
        write_table(HERE / "pfd" / name / "pfd.dat", "time", columns, grid)
    grid, columns = detector_case()
    del columns["i(vhold)"]
    write_table(HERE / "pfd" / "missing_column" / "pfd.dat", "time", columns, grid)

    print("make_cases: divider runs")
    for name, options in (("known", {}), ("swapped", {"swap": True}), ("short", {"short": True})):
        grid, columns = divider_case(**options)
        write_table(HERE / "div" / name / "div_4.dat", "time", columns, grid)

    print("make_cases: ring runs")
    for name, options in (("settling", {}), ("double", {"hz": 2 * RING_HZ}), ("steady", {"share": 0.0}),
                          ("short", {"stop": 4e-9})):
        grid, columns = ring_case(**options)
        write_table(HERE / "ring" / name / "ring.dat", "time", columns, grid)

    print("make_cases: filter and pump sweeps")
    frequency, columns = filter_case()
    write_table(HERE / "lpf" / "known" / "lpf.dat", "frequency", columns, frequency)
    for name, options in (("known", {}), ("dead_bias", {"dead": True})):
        sweep, tables = pump_case(**options)
        for state, current in tables.items():
            write_table(HERE / "pump" / name / f"pump_{state}.dat", "v-sweep", {"i(vhold)": current}, sweep)

    # Garbled copies of good tables, one number mangled
    for kind, source, file in (("pfd", "known", "pfd.dat"), ("div", "known", "div_4.dat"),
                               ("ring", "settling", "ring.dat"), ("lpf", "known", "lpf.dat")):
        lines = (HERE / kind / source / file).read_text().splitlines()
        words = lines[len(lines) // 2].split()
        words[1] = "1.2.3e-9"
        lines[len(lines) // 2] = " ".join(words)
        (HERE / kind / "garbled").mkdir(parents=True, exist_ok=True)
        (HERE / kind / "garbled" / file).write_text("\n".join(lines) + "\n")
    shutil.copytree(HERE / "pump" / "known", HERE / "pump" / "missing_sweep", dirs_exist_ok=True)
    (HERE / "pump" / "missing_sweep" / "pump_preset.dat").unlink()
    print("make_cases: done")


if __name__ == "__main__":
    main()
