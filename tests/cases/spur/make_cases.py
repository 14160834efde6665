#!/usr/bin/env python3
"""Synthetic vctrl tables for tests/test_spur.py"""

import math
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

PERIOD = 20e-9
START = 3e-9
PERIODS = 3
VLOCK = 0.87

# Peak amplitudes of harmonics 1 to 5, unequal so that a shifted index shows
AMPLITUDES = [400e-6, 150e-6, 0.0, 60e-6, 25e-6]
PHASES = [0.3, -1.1, 0.0, 2.0, 0.7]
DRIFT = -5e3


def wave(time, drift=DRIFT):
    value = VLOCK + drift * (time - START)
    for k, (amplitude, angle) in enumerate(zip(AMPLITUDES, PHASES), start=1):
        value = value + amplitude * np.sin(2 * math.pi * k * time / PERIOD + angle)
    return value


def grid(stop):
    # uneven steps, fine and coarse in turn as ngspice takes them
    steps = np.tile([10e-12, 15e-12, 100e-12], int(stop / 125e-12) + 2)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def table(time, columns):
    names = ["time"] + list(columns)
    rows = [" ".join(names)]
    values = np.column_stack([time] + [np.asarray(v) for v in columns.values()])
    rows += [" ".join(f"{x:.10e}" for x in row) for row in values]
    return "\n".join(rows) + "\n"


def write(case, text):
    folder = HERE / case
    folder.mkdir(exist_ok=True)
    (folder / "ripple.dat").write_text(text)


def main():
    stop = START + PERIODS * PERIOD + 1e-9
    time = grid(stop)
    write("known", table(time, {"v(vctrl)": wave(time)}))

    # one number garbled half way down
    lines = table(time, {"v(vctrl)": wave(time)}).splitlines()
    middle = len(lines) // 2
    lines[middle] = lines[middle].replace("e-", "x-", 1)
    write("garbled", "\n".join(lines) + "\n")

    write("missing_column", table(time, {"v(ref)": 0 * time}))

    # ends half a period short of the window
    short = time[time <= START + (PERIODS - 0.5) * PERIOD]
    write("short", table(short, {"v(vctrl)": wave(short)}))


if __name__ == "__main__":
    main()
