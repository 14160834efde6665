#!/usr/bin/env python3
"""Tuning curves of every band"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402

TARGET_GHZ = (0.8, 1.2)
CONTROL_V = (0.4, 1.4)


def main():
    parser = argparse.ArgumentParser(description="Plot f(vctrl) of every band from model bench runs")
    parser.add_argument("runs", nargs="+", help="model bench run folders or their params.txt, one a corner")
    parser.add_argument("--run", required=True, help="the run that made the data, for the caption")
    parser.add_argument("--out", default=str(common.ROOT / "doc" / "tuning_curves.png"))
    args = parser.parse_args()

    # Read each corner's ring table
    points = []
    for run in args.runs:
        path = common.find_one(run, "params.txt")
        params = common.read_params(path)
        vctrl, bands = common.ring_curves(params, str(path))
        label = common.point_label(params, str(path))
        common.log(f"{path}: {label}, bands 0 to {len(bands) - 1} at {len(vctrl)} voltages")
        points.append((label, vctrl, bands))

    # Draw one panel a corner
    fig, axes = common.figure(len(points))
    import matplotlib.pyplot as plt
    colours = plt.get_cmap("viridis")
    top = max(max(band.max() for band in bands) for _, _, bands in points) / 1e9
    for axis, (label, vctrl, bands) in zip(axes, points):
        axis.axhspan(*TARGET_GHZ, color="tab:orange", alpha=0.15, lw=0)
        axis.axvspan(*CONTROL_V, color="0.93", lw=0, zorder=0)
        for number, band in enumerate(bands):
            axis.plot(vctrl, band / 1e9, color=colours(number / (len(bands) - 1)), lw=1, marker=".", ms=3)
        for end, name in ((bands[0], "0"), (bands[-1], str(len(bands) - 1))):
            axis.annotate(name, (vctrl[-1], end[-1] / 1e9), xytext=(3, 0), textcoords="offset points",
                          fontsize=7, va="center")
        axis.set_title(label, fontsize=9)
        axis.set_xlabel("vctrl (V)", fontsize=8)
        axis.set_xlim(vctrl[0] - 0.05, vctrl[-1] + 0.12)
        axis.set_ylim(0, top * 1.05)
        axis.tick_params(labelsize=7)
        axis.grid(True, lw=0.3)
    axes[0].set_ylabel("ring frequency (GHz)", fontsize=8)
    axes[-1].text(0.97, 0.03, "orange: 0.8 to 1.2 GHz output range\ngrey: 0.4 to 1.4 V control range\n"
                  "bands 0 (top) to 15 (bottom)", transform=axes[-1].transAxes, fontsize=6.5, ha="right")

    # Name the source and save
    common.caption(fig, "tuning.py", args.run)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    common.save(fig, args.out)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except common.PlotError as err:
        print(f"tuning: {err}", file=sys.stderr)
        sys.exit(1)
