"""ngspice runs"""

import re
import resource
import subprocess
from pathlib import Path

from benchlib import MeasureError

# Messages of a failed run. ngspice in batch mode can print them and still exit
# with 0, so the log is read as well as the status. "Dynamic gmin stepping failed"
# is left out, because source stepping then finds the operating point.
FATAL = re.compile(r"^\s*error|^\s*fatal|timestep too small|singular matrix|simulation\(s\) aborted"
                   r"|simulation interrupted|iteration limit reached", re.M | re.I)

REDIRECT = re.compile(r"^\s*(?:print|echo)\b.*?>\s*(\S+)\s*$", re.I)


class SpiceError(MeasureError):
    def __init__(self, text, cpu=0.0):
        super().__init__(text)
        self.cpu = cpu


def outputs(deck):
    """Files that a deck's wrdata, write and redirected print lines create."""
    found = []
    for line in deck.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() in ("wrdata", "write"):
            found.append(words[1])
            continue
        match = REDIRECT.match(line)
        if match:
            found.append(match.group(1))
    return found


def execute(folder, name):
    """Run NAME.sp in batch in folder into NAME.log: the exit status, the log and the CPU seconds."""
    log_path = Path(folder) / f"{name}.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        with open(log_path, "w") as out:
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                  stdout=out, stderr=subprocess.STDOUT, check=False)
    except OSError as err:
        raise SpiceError(f"cannot run ngspice on {name}: {err}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    spent = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return done.returncode, log_path.read_text(errors="replace"), spent


def failure(status, text, folder, files=()):
    """Why a finished run failed, or None when it did not."""
    if status != 0:
        return f"exit status {status}"
    found = FATAL.search(text)
    if found:
        line = text[text.rfind("\n", 0, found.start()) + 1:].split("\n", 1)[0].strip()
        return f"'{line}'"
    for name in files:
        path = Path(folder) / name
        if not path.is_file() or path.stat().st_size == 0:
            return f"no {name} written"
    return None


def run(folder, name, deck):
    """Write the deck as NAME.sp in folder, run it and check it: its log and CPU seconds.

    The deck's output files are removed first, so that a file left by an
    earlier run cannot stand in for one that this run failed to write.
    """
    folder = Path(folder)
    files = outputs(deck)
    for file in files:
        (folder / file).unlink(missing_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    status, text, spent = execute(folder, name)
    reason = failure(status, text, folder, files)
    if reason:
        raise SpiceError(f"ngspice failed on {name}, {reason}, see {folder / (name + '.log')}", spent)
    return text, spent


def run_counted(cpu, folder, name, deck):
    """run, adding the CPU seconds of the run to cpu[name] also when it fails."""
    try:
        text, spent = run(folder, name, deck)
    except SpiceError as err:
        cpu[name] = cpu.get(name, 0.0) + err.cpu
        raise
    cpu[name] = cpu.get(name, 0.0) + spent
    return text, spent


def printed(text, names):
    """Values of ngspice print lines (name = value), each printed exactly once."""
    found = {}
    for name in names:
        values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M | re.I)
        if len(values) != 1:
            raise MeasureError(f"{name} is printed {len(values)} times, not once")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise MeasureError(f"{name} is printed as {values[0]!r}, not a number") from None
        if found[name] != found[name] or abs(found[name]) == float("inf"):
            raise MeasureError(f"{name} is printed as {values[0]}")
    return found
