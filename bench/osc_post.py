"""Band edges and overlap from the osc bench's table."""

import math
import os
import sys
from pathlib import Path

from benchlib import wrdata

TABLE = "osc_table.txt"
BANDS = 16
LOW_VCTRL, HIGH_VCTRL = 0.4, 1.4
SERVED_GHZ = (0.8, 1.2)


def read_table(path):
    """{band: {vctrl: GHz}} from the table of band, vctrl and freq_hz that the deck writes."""
    table = wrdata.read(path, ["band", "vctrl", "freq_hz"], scale="point", min_rows=1)
    bands = {}
    for code, vctrl, hertz in zip(table["band"], table["vctrl"], table["freq_hz"]):
        if code != round(code):
            raise ValueError(f"band code {code} is not a whole number")
        curve = bands.setdefault(int(round(code)), {})
        vctrl = round(float(vctrl), 3)
        if vctrl in curve:
            raise ValueError(f"band {int(round(code))} holds {vctrl} V twice")
        curve[vctrl] = hertz / 1e9
    return bands


def check(bands):
    """Raise ValueError unless every band has both control points and a positive frequency."""
    if sorted(bands) != list(range(BANDS)):
        raise ValueError(f"bands {sorted(bands)} in the table, expected 0 to {BANDS - 1}")
    for band, curve in sorted(bands.items()):
        if sorted(curve) != [LOW_VCTRL, HIGH_VCTRL]:
            raise ValueError(f"band {band} has control points {sorted(curve)}, expected {LOW_VCTRL} and {HIGH_VCTRL} V")
        if not all(ghz > 0 and math.isfinite(ghz) for ghz in curve.values()):
            raise ValueError(f"band {band} has a frequency that is not positive, so a measure failed")


def overlaps(bands, served=SERVED_GHZ):
    """(band, percent) for each adjacent pair whose seam lies in the served range.

    Band k is the faster of the pair k, k+1. The seam runs from the lower edge of band k,
    f_k(0.4 V), to the upper edge of band k+1, f_k+1(1.4 V), and the overlap is
    (f_k+1(1.4 V) - f_k(0.4 V)) / f_k(0.4 V). A negative overlap is a gap. A pair counts
    when its seam, taken from its lower to its higher end, touches the served range.
    """
    found = []
    for band in range(BANDS - 1):
        lower_edge = bands[band][LOW_VCTRL]
        upper_edge = bands[band + 1][HIGH_VCTRL]
        if max(lower_edge, upper_edge) >= served[0] and min(lower_edge, upper_edge) <= served[1]:
            found.append((band, 100 * (upper_edge - lower_edge) / lower_edge))
    return found


def figures(bands):
    check(bands)
    pairs = overlaps(bands)
    values = {
        "band_low_ghz": min(curve[LOW_VCTRL] for curve in bands.values()),
        "band_high_ghz": max(curve[HIGH_VCTRL] for curve in bands.values()),
        "overlap_min_pct": min((pct for _, pct in pairs), default=math.nan),
    }
    return values, pairs


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / TABLE
    print(f"osc_post: reading {path}")
    try:
        bands = read_table(path)
        values, pairs = figures(bands)
    except ValueError as error:
        print(f"osc_post: {error}", file=sys.stderr)
        return 1

    # show the band edges
    print("band   f(0.4 V)  f(1.4 V)  GHz")
    for band in range(BANDS):
        print(f"{band:4d}  {bands[band][LOW_VCTRL]:8.3f}  {bands[band][HIGH_VCTRL]:8.3f}")
    print("seams in 0.8 to 1.2 GHz: " + ", ".join(f"{band}/{band + 1} {pct:.1f}%" for band, pct in pairs))

    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
