"""Band edges, overlap and gain from the osc bench's table."""

import math
import os
import sys
from pathlib import Path

TABLE = "osc_table.txt"
BANDS = 16
LOW_VCTRL, MID_VCTRL, HIGH_VCTRL = 0.4, 0.9, 1.4
SERVED_GHZ = (0.8, 1.2)
TARGET_GHZ = 1.2


def read_table(path):
    """{band: {vctrl: (ghz, supply ma, duty)}} from the lines 'band vctrl hz amps duty' that the deck echoes."""
    bands = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or not words[0].replace(".", "", 1).isdigit():
            continue
        band, vctrl, hertz, amps = int(float(words[0])), round(float(words[1]), 3), float(words[2]), float(words[3])
        duty = float(words[4]) if len(words) > 4 else math.nan
        bands.setdefault(band, {})[vctrl] = (hertz / 1e9, abs(amps) * 1e3, duty)
    return bands


def check(bands):
    """Raise ValueError unless every band has the same control points, both ends included, and a positive frequency."""
    if sorted(bands) != list(range(BANDS)):
        raise ValueError(f"bands {sorted(bands)} in the table, expected 0 to {BANDS - 1}")
    points = sorted(bands[0])
    if LOW_VCTRL not in points or HIGH_VCTRL not in points:
        raise ValueError(f"control points {points} miss {LOW_VCTRL} or {HIGH_VCTRL} V")
    for band, curve in bands.items():
        if sorted(curve) != points:
            raise ValueError(f"band {band} has control points {sorted(curve)}, band 0 has {points}")
        if not all(ghz > 0 and math.isfinite(ghz) for ghz, *_ in curve.values()):
            raise ValueError(f"band {band} has a frequency that is not positive")


def overlaps(bands, served=SERVED_GHZ):
    """(band, percent) for each adjacent pair whose seam lies in the served range.

    Band k is the faster of the pair k, k+1. The seam runs from the lower edge of band k,
    f_k(0.4 V), to the upper edge of band k+1, f_k+1(1.4 V), and the overlap is
    (f_k+1(1.4 V) - f_k(0.4 V)) / f_k(0.4 V). A negative overlap is a gap. A pair counts
    when its seam, taken from its lower to its higher end, touches the served range.
    """
    found = []
    for band in range(BANDS - 1):
        lower_edge = bands[band][LOW_VCTRL][0]
        upper_edge = bands[band + 1][HIGH_VCTRL][0]
        if max(lower_edge, upper_edge) >= served[0] and min(lower_edge, upper_edge) <= served[1]:
            found.append((band, 100 * (upper_edge - lower_edge) / lower_edge))
    return found


def crossing(curve, ghz=TARGET_GHZ):
    """(vctrl, gain in GHz/V, supply in mA) where the curve first passes ghz, or None.

    The control voltage and the supply are interpolated within the step that holds the
    crossing. The gain is the slope, at that voltage, of the parabola through the three
    grid points nearest to it, so it does not jump from one step's secant to the next.
    """
    points = sorted(curve)
    for index, (low, high) in enumerate(zip(points, points[1:])):
        f_low, f_high = curve[low][0], curve[high][0]
        if f_low <= ghz <= f_high and f_high > f_low:
            share = (ghz - f_low) / (f_high - f_low)
            vctrl = low + share * (high - low)
            supply = curve[low][1] + share * (curve[high][1] - curve[low][1])
            nearest = index if share < 0.5 else index + 1
            first = min(max(nearest - 1, 0), len(points) - 3)
            return vctrl, slope(points[first:first + 3], [curve[v][0] for v in points[first:first + 3]], vctrl), supply
    return None


def slope(xs, ys, x):
    """Derivative at x of the parabola through three points (two points: the secant)."""
    if len(xs) < 3:
        return (ys[1] - ys[0]) / (xs[1] - xs[0])
    (x0, x1, x2), (y0, y1, y2) = xs, ys
    return (y0 * (2 * x - x1 - x2) / ((x0 - x1) * (x0 - x2))
            + y1 * (2 * x - x0 - x2) / ((x1 - x0) * (x1 - x2))
            + y2 * (2 * x - x0 - x1) / ((x2 - x0) * (x2 - x1)))


def gain_band(bands, ghz=TARGET_GHZ):
    """(band, vctrl, gain, supply) of the band that reaches ghz nearest mid-range, or None."""
    found = [(band, *hit) for band in range(BANDS) if (hit := crossing(bands[band], ghz))]
    return min(found, key=lambda row: (abs(row[1] - MID_VCTRL), row[0]), default=None)


def figures(bands):
    check(bands)
    pairs = overlaps(bands)
    chosen = gain_band(bands)
    duties = [point[2] for curve in bands.values() for vctrl, point in curve.items() if vctrl >= LOW_VCTRL]
    values = {
        "band_low_ghz": min(curve[LOW_VCTRL][0] for curve in bands.values()),
        "band_high_ghz": max(curve[HIGH_VCTRL][0] for curve in bands.values()),
        "overlap_min_pct": min((pct for _, pct in pairs), default=math.nan),
        "floor_min_ghz": min((curve[0.0][0] for curve in bands.values() if 0.0 in curve), default=math.nan),
        "duty_min_pct": 100 * min(duties),
        "duty_max_pct": 100 * max(duties),
    }
    if chosen:
        band, vctrl, gain, supply = chosen
        values |= {"kvco_1p2_ghz_per_v": gain, "band_1p2": band, "vctrl_1p2": vctrl, "supply_1p2_ma": supply}
    else:
        values |= {"kvco_1p2_ghz_per_v": math.nan, "band_1p2": math.nan, "vctrl_1p2": math.nan, "supply_1p2_ma": math.nan}
    return values, pairs


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / TABLE
    print(f"reading {path}")
    bands = read_table(path)
    try:
        values, pairs = figures(bands)
    except ValueError as error:
        print(f"osc_post: {error}", file=sys.stderr)
        return 1

    # show the table at the three standard control points
    print("band   f(0.4 V)  f(0.9 V)  f(1.4 V)  GHz")
    for band in range(BANDS):
        curve = bands[band]
        middle = f"{curve[MID_VCTRL][0]:8.3f}" if MID_VCTRL in curve else "       -"
        print(f"{band:4d}  {curve[LOW_VCTRL][0]:8.3f}  {middle}  {curve[HIGH_VCTRL][0]:8.3f}")
    print("seams in 0.8 to 1.2 GHz: " + ", ".join(f"{band}/{band + 1} {pct:.1f}%" for band, pct in pairs))

    for name, value in values.items():
        print(f"{name} = {value:.6g}" if name != "band_1p2" or math.isnan(value) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
