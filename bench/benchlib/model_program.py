"""Loop model program calls"""

import re
import subprocess
from pathlib import Path

from benchlib import MeasureError

PROGRAM = Path(__file__).resolve().parents[2] / "build" / "model" / "txpll_model"

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def figures(text):
    """Every whole `name = number` line of the program's output, as {name: float}."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise MeasureError(f"{name} is printed as {word!r}, not a number") from None
        if value != value or value in (float("inf"), float("-inf")):
            raise MeasureError(f"{name} is printed as {word}")
        if name in found:
            raise MeasureError(f"{name} is printed twice")
        found[name] = value
    return found


def call(arguments, log_path, program=None):
    """Run the program with arguments and return its output.

    The command line, the output and the errors go to log_path, and a missing
    program or a non-zero exit fails.
    """
    program = Path(program or PROGRAM)
    if not program.is_file():
        raise MeasureError(f"{program} is missing, run make model")
    command = [str(program)] + [str(word) for word in arguments]
    try:
        done = subprocess.run(command, capture_output=True, text=True, check=False)
    except OSError as err:
        raise MeasureError(f"cannot run {program}: {err}") from None
    Path(log_path).write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasureError(f"txpll_model {arguments[0]} exited with {done.returncode}, see {log_path}")
    return done.stdout
