"""Edge and phase measurements on ngspice wrdata output"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from benchlib import MeasureError, wrdata  # noqa: E402
from benchlib.waves import crossings  # noqa: E402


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


def divider_delay(ck_edges, ck2_edges, fb_edges):
    """Mean time to each feedback edge from the ring edge that launched the ck2 edge before it."""
    ck_edges = np.asarray(ck_edges, dtype=float)
    ck2_edges = np.asarray(ck2_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if len(fb_edges) == 0:
        raise MeasureError("no feedback edge")
    launch2 = np.searchsorted(ck2_edges, fb_edges) - 1
    if np.any(launch2 < 0):
        raise MeasureError("a feedback edge comes before the first ck2 edge")
    launch = np.searchsorted(ck_edges, ck2_edges[launch2]) - 1
    if np.any(launch < 0):
        raise MeasureError("a ck2 edge comes before the first ring edge")
    return float(np.mean(fb_edges - ck_edges[launch]))


def settle_index(errors, band):
    """Index of the first error after which every error stays within band."""
    errors = np.asarray(errors, dtype=float)
    outside = np.nonzero(~(np.abs(errors) <= band))[0]
    if len(outside) == 0:
        return 0
    if outside[-1] + 1 >= len(errors):
        raise MeasureError(f"the error never stayed within {band * 1e12:.0f} ps")
    return int(outside[-1]) + 1


def ring_counts(ck_edges, fb_edges, start=0.0):
    """Ring edges in each feedback period that begins at or after start."""
    ck_edges = np.asarray(ck_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    fb_edges = fb_edges[fb_edges >= start]
    if len(fb_edges) < 2:
        raise MeasureError(f"only {len(fb_edges)} feedback edges after {start * 1e9:.3f} ns")
    if len(ck_edges) == 0 or ck_edges[0] > fb_edges[0] or ck_edges[-1] < fb_edges[-1]:
        raise MeasureError("the ring edges do not cover the feedback periods")
    return np.diff(np.searchsorted(ck_edges, fb_edges))


def count_errors(ck_edges, fb_edges, ratio, start=0.0):
    """Feedback periods from start on that are not ratio ring cycles."""
    counts = ring_counts(ck_edges, fb_edges, start)
    return int(np.count_nonzero(counts != ratio)), counts


def window_mean(time, value, begin, end):
    """Time average of value over [begin, end], from the samples by the trapezoid rule."""
    if not time[0] <= begin < end <= time[-1]:
        raise MeasureError(f"window {begin * 1e9:.3f} to {end * 1e9:.3f} ns lies outside the record")
    inside = (time > begin) & (time < end)
    t = np.concatenate(([begin], time[inside], [end]))
    v = np.concatenate(([np.interp(begin, time, value)], value[inside], [np.interp(end, time, value)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (end - begin))


def sign_errors(time, vctrl, ref_edges, errors, threshold, guard=1e-9, width=1e-9):
    """Cycles whose change of vctrl has the wrong sign for their phase error.

    A lagging feedback edge (positive error) must raise vctrl. The change is
    taken between the mean of vctrl over width, ending guard before the
    earlier of the two edges, and the mean over width, starting guard after
    the later one, so that the ring's ripple on vctrl averages out. Cycles
    with |error| below threshold are not judged, because there the pump's
    offset charge may set the sign. Returns (wrong, judged, changes).
    """
    time = np.asarray(time, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    wrong, judged, changes = 0, 0, []
    for edge, error in zip(ref_edges, errors):
        if not math.isfinite(error):
            raise MeasureError(f"slipped cycle at {edge * 1e9:.3f} ns")
        first, last = min(edge, edge + error), max(edge, edge + error)
        change = (window_mean(time, vctrl, last + guard, last + guard + width)
                  - window_mean(time, vctrl, first - guard - width, first - guard))
        changes.append(change)
        if abs(error) < threshold:
            continue
        judged += 1
        if change * error <= 0:
            wrong += 1
    return wrong, judged, np.array(changes)


def sequence_error(measured, model, step, settled):
    """Largest |measured - model| over cycles 0 to settled, as a share of step.

    Both sequences are phase errors a reference cycle, starting at the same
    first comparison.
    """
    measured = np.asarray(measured, dtype=float)
    model = np.asarray(model, dtype=float)
    if step <= 0:
        raise MeasureError("the step must be positive")
    if len(measured) <= settled or len(model) <= settled:
        raise MeasureError(f"{settled + 1} cycles needed, the sequences hold {len(measured)} and {len(model)}")
    difference = np.abs(measured[:settled + 1] - model[:settled + 1])
    if not np.all(np.isfinite(difference)):
        raise MeasureError("a sequence holds a value that is not finite")
    return float(np.max(difference) / step)


def _sequence(values, name):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"the {name} sequence is not a list of numbers") from None
    if values.ndim != 1 or len(values) == 0:
        raise MeasureError(f"the {name} sequence is empty or not one list")
    return values


def small_step_response(errors, start, step, band=5e-12, mean_cycles=10, after=10):
    """Response of an error sequence to a phase step at cycle start.

    step is how much later every reference edge comes from cycle start on, so
    a positive step makes the error fall there. The response is the error from
    cycle start on less its mean over the last mean_cycles cycles. It settles
    at the first cycle after which it stays within band, and at least `after`
    cycles must follow that one. The overshoot is the largest excursion on the
    far side of the mean from the first error after the step, or 0.
    """
    errors = _sequence(errors, "error")
    if not step or not math.isfinite(step):
        raise MeasureError("the small step must be finite and not zero")
    if not 0 < start < len(errors) - mean_cycles:
        raise MeasureError(f"the step at cycle {start} leaves too few of the {len(errors)} cycles after it")
    tail = errors[start:]
    if not np.all(np.isfinite(tail)):
        raise MeasureError("the sequence after the step holds a slipped or missing cycle")
    mean = float(np.mean(tail[-mean_cycles:]))
    response = tail - mean
    if response[0] * step >= 0 or abs(response[0]) < abs(step) / 2:
        raise MeasureError(f"the first error after a {step * 1e12:+.1f} ps step lies "
                           f"{response[0] * 1e12:+.1f} ps from the final mean")
    settled = settle_index(response, band)
    if settled + after >= len(response):
        raise MeasureError(f"the error stays within {band * 1e12:.0f} ps of its mean from cycle "
                           f"{start + settled} on, fewer than {after} cycles before the end")
    far = -np.sign(response[0]) * response
    return {"mean": mean, "response": response, "settled": settled,
            "overshoot": float(max(0.0, np.max(far)) / abs(step))}


def small_step_error(measured, model, start, step, band=5e-12, mean_cycles=10, after=10):
    """Largest difference of the model's response to a phase step from the measured one, as a share of the step.

    Each sequence is taken about its own mean over its last mean_cycles
    cycles, and the cycles compared run from the step to the one at which the
    measured response settles within band, that one included.
    """
    measured = _sequence(measured, "measured")
    model = _sequence(model, "model")
    if len(measured) != len(model):
        raise MeasureError(f"the sequences hold {len(measured)} and {len(model)} cycles")
    found = small_step_response(measured, start, step, band, mean_cycles, after)
    tail = model[start:]
    if not np.all(np.isfinite(tail)):
        raise MeasureError("the model's sequence after the step holds a value that is not finite")
    response = tail - np.mean(tail[-mean_cycles:])
    compared = found["settled"] + 1
    difference = np.abs(found["response"][:compared] - response[:compared])
    return float(np.max(difference) / abs(step)), found


def main(argv):
    """Print lock figures of a wrdata file holding v(ref) and v(fb)."""
    if len(argv) != 3:
        print("usage: phase.py FILE LEVEL", file=sys.stderr)
        return 2
    try:
        time, (ref, fb) = wrdata.columns(argv[1], ["v(ref)", "v(fb)"])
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
