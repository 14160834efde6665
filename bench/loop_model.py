"""Model side of the loop bench's phase-step comparison"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import phase  # noqa: E402
from benchlib import MeasureError, model_program  # noqa: E402

ModelError = MeasureError


def read_step(text):
    """Phase errors a cycle and the locked voltage from the output of txpll_model step."""
    vlock = model_program.figures(text).get("vlock_v")
    errors = []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or line.lstrip().startswith("#") or model_program.FIGURE_LINE.match(line):
            continue
        if len(words) != 3:
            raise ModelError(f"line {number} of the step output is not 'cycle error_s vctrl_v': {line.strip()}")
        cycle = _number(words[0], number)
        if cycle != len(errors):
            raise ModelError(f"line {number} holds cycle {words[0]}, cycle {len(errors)} expected")
        errors.append(_number(words[1], number))
        _number(words[2], number)
    if not errors:
        raise ModelError("the step output holds no cycle")
    if vlock is None:
        raise ModelError("the step output gives no vlock_v")
    return np.array(errors), vlock


def _number(word, line):
    try:
        value = float(word)
    except ValueError:
        raise ModelError(f"'{word}' on line {line} of the step output is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"'{word}' on line {line} of the step output is not finite")
    return value


def run_step(params, ratio_code, band, vstart, step, cycles, log_path, small=None, program=None):
    """Run the model's phase step and return its errors and locked voltage.

    small is an optional (step, cycle) pair: every reference edge from that
    comparison on comes that much later.
    """
    arguments = ["step", params, ratio_code, band, f"{vstart:.6f}", f"{step:.6e}", cycles]
    if small is not None:
        small_step, small_cycle = small
        if not 0 < small_cycle < cycles:
            raise ModelError(f"the small step at cycle {small_cycle} lies outside the {cycles} cycles")
        arguments += [f"{small_step:.6e}", int(small_cycle)]
    return read_step(model_program.call(arguments, log_path, program))


def compare_runs(measured, model, band):
    """Largest difference of the model from one transistor run, as a share of its step.

    The step is the run's own first error, and the cycles compared run up to
    the one after which the transistor error stays within band, or to the
    end of a run that has not settled.
    """
    measured = np.asarray(measured, dtype=float)
    step = -measured[0]
    if step <= 0:
        raise ModelError(f"the first error is {measured[0] * 1e12:.1f} ps, so the feedback edge did not lead")
    try:
        settled = phase.settle_index(measured, band)
    except phase.MeasureError:
        settled = len(measured) - 1
    return phase.sequence_error(measured, model, step, settled), step, settled


def worst(shares):
    """The (name, share) pair with the largest share."""
    shares = list(shares)
    if not shares:
        raise ModelError("no comparison was made")
    for name, share in shares:
        if not math.isfinite(share):
            raise ModelError(f"the comparison with the {name} is not finite")
    return max(shares, key=lambda pair: pair[1])
