#!/usr/bin/env python3
"""Synthetic glitch bench outputs for tests/test_glitch_post.py."""

import os

import numpy as np

VDD = 1.8
PERIOD = 800e-12
CYCLES = 30
CK_RAMP = 40e-12
HERE = os.path.dirname(os.path.abspath(__file__))
HEADER = ["time", "v(ck)", "v(oe)", "v(outp)", "v(outn)", "v(xdut.hold)", "i(vdut)", "v(vdd)",
          "v(en)", "v(vdd_dut)"]
SUPPLY_RAMP = (100e-12, 600e-12)
EN_RISE = 800e-12


def ramp_points(start_level, edges, default_ramp):
    """Corner points of a waveform from (centre, level, ramp) edges."""
    points = [(0.0, start_level)]
    level = start_level
    for centre, target, ramp in sorted(edges, key=lambda edge: edge[0]):
        ramp = ramp or default_ramp
        points.append((centre - ramp / 2, level))
        points.append((centre + ramp / 2, target))
        level = target
    points.append((CYCLES * PERIOD, level))
    return points


def build(delays=(300e-12, 300e-12), skew_rise=4e-12, skew_fall=2e-12,
          outp_ramps=(40e-12, 30e-12), outn_ramps=(50e-12, 30e-12),
          runts=(), pulses=2, gated=True, complement=True, toggling=True, partial=None,
          en_rise=EN_RISE):
    ck_rise = [200e-12 + number * PERIOD for number in range(CYCLES)]
    ck_fall = [rise + PERIOD / 2 for rise in ck_rise]
    ck_edges = [(t, VDD, CK_RAMP) for t in ck_rise] + [(t, 0.0, CK_RAMP) for t in ck_fall]

    # Enable pulses and the latch that follows two falling edges later
    oe_edges = []
    en_edges = []
    windows = []
    for number in range(pulses):
        rise = 5 * PERIOD + 130e-12 + number * (12 * PERIOD + 200e-12)
        fall = rise + 6 * PERIOD
        oe_edges += [(rise, VDD, 50e-12), (fall, 0.0, 50e-12)]
        open_at = [t for t in ck_fall if t > rise][1] + 60e-12
        close_at = [t for t in ck_fall if t > fall][1] + 60e-12
        en_edges += [(open_at, VDD, 30e-12), (close_at, 0.0, 30e-12)]
        windows.append((open_at, close_at, delays[number]))

    # Gated clock on both outputs
    outp_edges = []
    outn_edges = []
    for open_at, close_at, delay in windows:
        for rise, fall in zip(ck_rise, ck_fall):
            if not open_at < rise < close_at and gated:
                continue
            if not gated and rise < windows[0][0]:
                continue
            if not toggling:
                continue
            outp_edges += [(rise + delay, VDD, outp_ramps[0]), (fall + delay, 0.0, outp_ramps[1])]
            outn_level = (0.0, VDD) if complement else (VDD, 0.0)
            outn_edges += [(rise + delay + skew_rise, outn_level[0], outn_ramps[1]),
                           (fall + delay + skew_fall, outn_level[1], outn_ramps[0])]
        if not gated:
            break

    # Runts as extra edge pairs, high pulses on a low output and low on a high one
    for name, start, width, high in runts:
        target = outp_edges if name == "outp" else outn_edges
        first, second = (VDD, 0.0) if high else (0.0, VDD)
        target += [(start, first, 20e-12), (start + width, second, 20e-12)]

    signals = {
        "v(ck)": ramp_points(0.0, ck_edges, CK_RAMP),
        "v(oe)": ramp_points(0.0, oe_edges, 50e-12),
        "v(outp)": ramp_points(0.0, outp_edges, 40e-12),
        "v(outn)": ramp_points(VDD if complement else 0.0, outn_edges, 40e-12),
        "v(xdut.hold)": ramp_points(0.0, en_edges, 30e-12),
    }
    current = [(open_at, -1.5e-3, 10e-12) for open_at, _, _ in windows]
    current += [(close_at, -0.2e-3, 10e-12) for _, close_at, _ in windows]
    signals["i(vdut)"] = ramp_points(-0.2e-3, current, 10e-12)

    # Partial excursion that stays under the half-supply level
    if partial is not None:
        outp = signals["v(outp)"]
        outp += [(partial, 0.0), (partial + 30e-12, 0.7), (partial + 60e-12, 0.0)]
        outp.sort()

    # Top-level enable and the outbuf's own supply ramp
    signals["v(en)"] = [(0.0, 0.0), (CYCLES * PERIOD, 0.0)]
    if en_rise is not None:
        signals["v(en)"] = ramp_points(0.0, [(en_rise, VDD, 50e-12)], 50e-12)
    signals["v(vdd_dut)"] = [(0.0, 0.0), (SUPPLY_RAMP[0], 0.0), (SUPPLY_RAMP[1], VDD), (CYCLES * PERIOD, VDD)]

    times = sorted({round(t, 16) for points in signals.values() for t, _ in points})
    times = np.array(times)
    values = {}
    for name, points in signals.items():
        values[name] = np.interp(times, [p[0] for p in points], [p[1] for p in points])
    values["v(vdd)"] = np.full(times.size, VDD)

    # Outputs never rise above the outbuf's supply
    for name in ("v(outp)", "v(outn)"):
        values[name] = np.minimum(values[name], values["v(vdd_dut)"])
    return np.column_stack([times] + [values[name] for name in HEADER[1:]])


def write(name, table, header=HEADER):
    folder = os.path.join(HERE, name)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "glitch.txt"), "w") as handle:
        handle.write(" ".join(header) + "\n")
        for row in table:
            handle.write("%.8e " % row[0] + " ".join("%.6g" % value for value in row[1:]) + "\n")
    print("wrote " + name)


def main():
    # Clean gating with known figures
    write("clean", build())

    # One runt a case, high and low on each output
    quiet = 13 * PERIOD + 300e-12
    late = 25 * PERIOD + 300e-12
    inside = 10 * PERIOD + 640e-12
    write("runt_outp_high", build(runts=[("outp", quiet, 120e-12, True)]))
    write("runt_outn_low", build(runts=[("outn", quiet, 110e-12, False)]))
    write("runt_outp_low", build(runts=[("outp", inside, 90e-12, False)]))
    write("runt_outn_high", build(runts=[("outn", inside, 70e-12, True)]))
    write("runt_partial", build(partial=quiet))

    # Two runts in both orders
    write("two_runts_short_first", build(runts=[("outp", quiet, 80e-12, True), ("outn", late, 120e-12, False)]))
    write("two_runts_short_last", build(runts=[("outp", quiet, 120e-12, True), ("outn", late, 80e-12, False)]))

    # Worst delay, skew and edge in both orders
    write("delay_late_first", build(delays=(340e-12, 300e-12)))
    write("delay_late_last", build(delays=(300e-12, 340e-12)))
    write("skew_fall_worse", build(skew_rise=4e-12, skew_fall=-6e-12))
    write("edge_outp_slower", build(outp_ramps=(60e-12, 30e-12), outn_ramps=(40e-12, 30e-12)))

    # Edges before the first oe pulse, after en and before it, on one or both outputs
    write("powerup_outp", build(runts=[("outp", 2 * PERIOD + 100e-12, 150e-12, True)]))
    write("powerup_both", build(runts=[("outp", 2 * PERIOD + 100e-12, 150e-12, True),
                                       ("outn", 3 * PERIOD + 100e-12, 200e-12, False),
                                       ("outn", 4 * PERIOD + 100e-12, 200e-12, False)]))
    write("powerup_en_low", build(runts=[("outp", 700e-12, 60e-12, True)], en_rise=1.05 * PERIOD))
    write("powerup_supply_low", build(runts=[("outp", 200e-12, 100e-12, True)]))

    # Faults that must stop the script
    write("enable_late", build(en_rise=4 * PERIOD))
    write("enable_never", build(en_rise=None))
    write("one_pulse", build(pulses=1))
    write("no_toggle", build(toggling=False))
    write("not_gated", build(gated=False))
    write("same_polarity", build(complement=False))
    write("missing_column", build()[:, :-1], HEADER[:-1])
    table = build()
    write("nan", np.where(np.arange(table.shape[0])[:, None] == 40, np.nan, table))
    folder = os.path.join(HERE, "garbled")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(HERE, "clean", "glitch.txt")) as source:
        lines = source.readlines()
    lines[30] = "Error on line 30 : timestep too small\n"
    with open(os.path.join(folder, "glitch.txt"), "w") as handle:
        handle.writelines(lines[:60])
    print("wrote garbled")


if __name__ == "__main__":
    main()
