"""Edge and phase measurements on ngspice wrdata output"""

import math
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path, signals):
    """Return time and one array per signal from a wrdata file of `signals` vectors."""
    try:
        raw = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as err:
        raise MeasureError(f"cannot read {path}: {err}") from err
    if raw.shape[0] < 2 or raw.shape[1] != 2 * signals:
        raise MeasureError(f"{path}: expected {2 * signals} columns and several rows, "
                           f"found {raw.shape[1]} columns and {raw.shape[0]} rows")
    if not np.all(np.isfinite(raw)):
        raise MeasureError(f"{path}: values that are not finite")
    if np.any(np.diff(raw[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    keep = np.concatenate(([True], np.diff(raw[:, 0]) > 0))
    raw = raw[keep]
    time = raw[:, 0]
    return time, [raw[:, 2 * k + 1] for k in range(signals)]


def crossings(time, value, level, rising=True):
    """Linearly interpolated times where value crosses level in one direction."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, value, level, skip=0.0):
    """Mean frequency from rising crossings after time skip."""
    edges = crossings(time, value, level)
    edges = edges[edges >= skip]
    if len(edges) < 3:
        raise MeasureError(f"only {len(edges)} rising edges after {skip:g} s")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def phase_errors(ref_edges, fb_edges):
    """Pair each reference edge with the nearest feedback edge.

    The error is t_fb - t_ref, so a positive error is a feedback edge that lags.
    A reference edge with no feedback edge within half a reference period gets
    NaN, because the loop has then slipped a cycle or stopped there.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if len(ref_edges) < 3 or len(fb_edges) < 3:
        raise MeasureError("too few edges to pair")
    period = float(np.median(np.diff(ref_edges)))
    errors = []
    for t_ref in ref_edges:
        nearest = fb_edges[np.argmin(np.abs(fb_edges - t_ref))]
        errors.append(nearest - t_ref if abs(nearest - t_ref) <= period / 2 else math.nan)
    return np.array(errors)


def lock_figures(ref_edges, fb_edges, cycles=20, settle_band=None):
    """Largest |error| and mean error over the last `cycles` reference edges, in s.

    Reference edges more than half a period after the last feedback edge could
    not be paired fairly, so they are left out before the window is taken. A
    slipped cycle inside the window is an error, while one before it only
    counts against the settling time.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if len(fb_edges) == 0:
        raise MeasureError("no feedback edges")
    if len(ref_edges) > 1:
        half = float(np.median(np.diff(ref_edges))) / 2
        ref_edges = ref_edges[ref_edges <= fb_edges[-1] + half]
    if len(ref_edges) < cycles + 1:
        raise MeasureError(f"only {len(ref_edges)} reference edges, {cycles + 1} needed")
    errors = phase_errors(ref_edges, fb_edges)
    window = errors[-cycles:]
    if np.any(np.isnan(window)):
        raise MeasureError(f"a cycle slipped in the last {cycles} reference cycles")
    result = {
        "lock_phase": float(np.max(np.abs(window))),
        "static_phase": float(np.mean(window)),
        "first_error": float(errors[0]),
        "slips": int(np.count_nonzero(np.isnan(errors))),
        "errors": errors,
        "ref_edges": ref_edges,
    }
    if settle_band is not None:
        outside = np.nonzero(~(np.abs(errors) <= settle_band))[0]
        if len(outside) == 0:
            result["settle_time"] = 0.0
        elif outside[-1] + 1 < len(ref_edges):
            result["settle_time"] = float(ref_edges[outside[-1] + 1] - ref_edges[0])
        else:
            result["settle_time"] = math.inf
    return result


def main(argv):
    """Print lock figures of a wrdata file holding v(ref) and v(fb)."""
    if len(argv) != 3:
        print("usage: phase.py FILE LEVEL", file=sys.stderr)
        return 2
    try:
        time, (ref, fb) = read_wrdata(argv[1], 2)
        level = float(argv[2])
        result = lock_figures(crossings(time, ref, level), crossings(time, fb, level))
    except (MeasureError, ValueError) as err:
        print(f"phase: {err}", file=sys.stderr)
        return 1
    print(f"lock_phase_ps = {result['lock_phase'] * 1e12:.2f}")
    print(f"static_phase_ps = {abs(result['static_phase']) * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
