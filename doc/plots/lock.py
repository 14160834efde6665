#!/usr/bin/env python3
"""Cold start and phase-step settling"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402

REFERENCE_HZ = 50e6
SETTLE_PS = 100


def whole_or_ten(folder):
    """The whole transistor run of the folder where there is one, else its ten cycles, with a legend label."""
    folder = Path(folder)
    if folder.is_dir() and any(folder.rglob("loop_phase.txt")):
        return common.find_one(folder, "loop_phase.txt"), "whole transistor top"
    return common.find_one(folder, "ten_phase.txt"), "ten cycles, whole transistor top"


def main():
    parser = argparse.ArgumentParser(description="Plot the model's cold start beside the transistor settling run")
    parser.add_argument("loop_run", help="loop bench folder with settle_phase.txt, model_settling_run.log and either "
                                         "loop_phase.txt (whole run) or ten_phase.txt (ten cycles)")
    parser.add_argument("--trace", required=True, help="cold-start trace written by txpll_model coldstart")
    parser.add_argument("--ratio", type=int, default=4, help="ratio code of the cold start to draw (4 is N = 24)")
    parser.add_argument("--until-us", type=float, default=15.0, help="end of the cold start's time axis")
    parser.add_argument("--run", required=True, help="the runs that made the data, for the caption")
    parser.add_argument("--out", default=str(common.ROOT / "doc" / "lock_transient.png"))
    args = parser.parse_args()
    divide = 2 * (8 + args.ratio)

    # Read the cold start
    time_us, ring_hz, vctrl, band, lock = common.read_trace(args.trace, args.ratio)
    steps = int(np.count_nonzero(np.diff(band)))
    locked = time_us[np.argmax(lock > 0)] if np.any(lock > 0) else None
    common.log(f"{args.trace}: {len(time_us)} samples to {time_us[-1]:.2f} us at N = {divide}, "
               f"{steps} band changes, last band {band[-1]}, "
               + (f"lock at {locked:.2f} us" if locked is not None else "no lock"))

    # Read the settling run and the model's step
    phase_path = common.find_one(args.loop_run, "settle_phase.txt")
    cycles, _, errors_ps, _ = common.read_phase(phase_path)
    transistor_path, transistor_label = whole_or_ten(args.loop_run)
    ten_cycles, _, ten_ps, _ = common.read_phase(transistor_path)
    step_path = common.find_one(args.loop_run, "model_settling_run.log")
    model_ps, vlock = common.read_step_log(step_path)
    common.log(f"{phase_path}: {len(cycles)} cycles, first error {errors_ps[0]:.1f} ps, "
               f"last {errors_ps[-1]:.1f} ps")
    common.log(f"{transistor_path}: {len(ten_cycles)} cycles, first error {ten_ps[0]:.1f} ps")
    common.log(f"{step_path}: {len(model_ps)} cycles, model locks at {vlock:.4f} V")
    params_path = common.find_one(args.loop_run, "loop_params.txt")
    point = common.point_label(common.read_params(params_path), str(params_path))

    fig, (left, right) = common.figure(2)

    # Draw the cold start, with the band on a second axis
    left.plot(time_us, ring_hz / 1e9, color="tab:blue", lw=1)
    left.axhline(divide * REFERENCE_HZ / 1e9, color="0.5", lw=0.6, ls="--")
    if locked is not None:
        left.axvline(locked, color="0.3", lw=0.8, ls=":")
        left.annotate("lock", (locked, 0.02), xycoords=("data", "axes fraction"), xytext=(3, 0),
                      textcoords="offset points", fontsize=7)
    left.set_xlim(0, args.until_us)
    left.set_xlabel("time from en (us)", fontsize=8)
    left.set_ylabel("ring frequency (GHz)", fontsize=8, color="tab:blue")
    left.set_title(f"Cold start at N = {divide}, model", fontsize=9)
    left.tick_params(labelsize=7)
    left.grid(True, lw=0.3)
    codes = left.twinx()
    codes.step(time_us, band, where="post", color="tab:red", lw=0.9)
    codes.set_ylabel("band code", fontsize=8, color="tab:red")
    codes.set_ylim(-0.5, 15.5)
    codes.set_yticks(range(0, 16, 3))
    codes.tick_params(labelsize=7)

    # Draw the phase error a reference cycle
    right.axhspan(-SETTLE_PS, SETTLE_PS, color="0.92", lw=0)
    right.plot(cycles, errors_ps, color="tab:blue", marker="o", ms=2.5, lw=0.8,
               label="settling run (transistor pfd, cpump, bias, lpf)")
    right.plot(ten_cycles, ten_ps, color="tab:green", marker="s", ms=2.5, lw=0, label=transistor_label)
    count = min(len(model_ps), len(cycles))
    right.plot(np.arange(count), model_ps[:count], color="tab:red", lw=1, label="model, same step")
    right.set_xlabel("reference cycle", fontsize=8)
    right.set_ylabel("phase error t_fb - t_ref (ps)", fontsize=8)
    right.set_title(f"Phase steps at N = 24, {point}", fontsize=9)
    right.tick_params(labelsize=7)
    right.grid(True, lw=0.3)
    right.legend(fontsize=7, loc="lower right")

    # Name the source and save
    common.caption(fig, "lock.py", args.run)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    common.save(fig, args.out)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except common.PlotError as err:
        print(f"lock: {err}", file=sys.stderr)
        sys.exit(1)
