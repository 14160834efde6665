#!/usr/bin/env python3
"""Output phase noise by source"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402

BAND_HZ = (100e3, 25e6)


def main():
    parser = argparse.ArgumentParser(description="Plot the jitter bench's phase noise of each source")
    parser.add_argument("jitter_run", help="jitter bench run folder of one corner, or its jitter_sources.csv")
    parser.add_argument("--run", required=True, help="the run that made the data, for the caption")
    parser.add_argument("--out", default=str(common.ROOT / "doc" / "phase_noise.png"))
    args = parser.parse_args()

    # Read the sources
    path = common.find_one(args.jitter_run, "jitter_sources.csv")
    offsets, sources = common.read_sources(path)
    if offsets[0] > BAND_HZ[0] * (1 + 1e-6) or offsets[-1] < BAND_HZ[1] * (1 - 1e-6):
        raise common.PlotError(f"the offsets of {path} run from {offsets[0]:.4g} to {offsets[-1]:.4g} Hz, "
                               f"short of {BAND_HZ[0]:.4g} to {BAND_HZ[1]:.4g} Hz")
    common.log(f"{path}: {len(offsets)} offsets, sources {', '.join(sources)}")

    # Draw the total under one line a source
    fig, (axis,) = common.figure(1)
    axis.semilogx(offsets, sources["total"], color="0.6", lw=3.5, label="total", zorder=1)
    for name, values in sources.items():
        if name != "total":
            axis.semilogx(offsets, values, lw=1.1, label=name.replace("_", " "), zorder=2)
    axis.set_xlim(*BAND_HZ)
    axis.set_xlabel("offset from the 1.2 GHz carrier (Hz)", fontsize=8)
    axis.set_ylabel("phase noise L(f) (dBc/Hz)", fontsize=8)
    axis.set_title("Output phase noise by source, estimate from device noise", fontsize=9)
    axis.tick_params(labelsize=7)
    axis.grid(True, which="both", lw=0.3)
    axis.legend(fontsize=7, loc="lower left")

    # Name the source and save
    common.caption(fig, "phase_noise.py", args.run)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    common.save(fig, args.out)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except common.PlotError as err:
        print(f"phase_noise: {err}", file=sys.stderr)
        sys.exit(1)
