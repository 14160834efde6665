"""Controller logic bench and reset test"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
BUILD = ROOT / "build" / "logic"
PRODUCT_POWER_UP = 128
PARAMS = ROOT / "model" / "params" / "tt.txt"
MISSES = ROOT / "bench" / "logic" / "listed_misses.txt"

CASE_LINE = re.compile(r"^case (\S+): (pass|FAIL)\b")
CASE_NAME = re.compile(r"[A-Za-z0-9_.]+")
FIGURE_LINE = re.compile(r"^(cases|failures) = (\d+)$")
RESET_LINE = re.compile(r"^reset: unknown output bits (\d+) over (\d+) samples$")


class BenchError(Exception):
    pass


def log(text):
    print(f"logic: {text}", flush=True)


def parse_cases(text):
    """Case verdicts and the two totals of the logic bench, checked against each other"""
    verdicts = {}
    totals = {}
    for line in text.splitlines():
        match = CASE_LINE.match(line)
        if match:
            name, verdict = match.groups()
            if name in verdicts:
                raise BenchError(f"case {name} reported twice")
            verdicts[name] = verdict == "pass"
            continue
        match = FIGURE_LINE.match(line)
        if match:
            if match.group(1) in totals:
                raise BenchError(f"{match.group(1)} printed twice")
            totals[match.group(1)] = int(match.group(2))
    for name in ("cases", "failures"):
        if name not in totals:
            raise BenchError(f"the bench printed no {name}")
    if not verdicts:
        raise BenchError("the bench reported no case")
    failed = sum(1 for passed in verdicts.values() if not passed)
    if totals["cases"] != len(verdicts) or totals["failures"] != failed:
        raise BenchError(f"the bench printed cases = {totals['cases']} and failures = {totals['failures']}, "
                         f"but its lines show {len(verdicts)} cases and {failed} failures")
    return verdicts, totals["cases"], totals["failures"]


def read_misses(text):
    """Listed misses, one case name and its reason a line, # for comments"""
    misses = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2 or not CASE_NAME.fullmatch(parts[0]):
            raise BenchError(f"listed misses, line {number}: give a case name and its reason")
        if parts[0] in misses:
            raise BenchError(f"listed misses, line {number}: {parts[0]} listed twice")
        misses[parts[0]] = parts[1]
    return misses


def count_failures(verdicts, misses):
    """Failures that are not listed misses. A listed case must be run and must still fail."""
    for name in misses:
        if name not in verdicts:
            raise BenchError(f"listed miss {name} is not a case of the bench")
        if verdicts[name]:
            raise BenchError(f"listed miss {name} passes, so take it off the list")
    return sum(1 for name, passed in verdicts.items() if not passed and name not in misses)


def parse_reset(text):
    """Count of output bits that the reset test saw unknown"""
    found = [RESET_LINE.match(line) for line in text.splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise BenchError(f"the reset test printed {len(found)} counts, expected one")
    unknown, samples = (int(value) for value in found[0].groups())
    if samples == 0:
        raise BenchError("the reset test took no sample")
    return unknown


def power_up_count(text):
    """Power-up count for the bench's build, the product's when not given"""
    if text is None:
        return PRODUCT_POWER_UP
    if not re.fullmatch(r"[0-9]+", text.strip()):
        raise BenchError(f"LOGIC_POWER_UP={text!r} is not a whole number")
    count = int(text)
    if count < 2 or count > 4096:
        raise BenchError(f"LOGIC_POWER_UP={count} is outside 2 to 4096")
    return count


def bench_folder(count):
    """Build folder of the bench, a folder of its own for a count other than the product's"""
    return BUILD if count == PRODUCT_POWER_UP else BUILD / f"powerup{count}"


def run(command, what, echo=False):
    """Output of a command, echoed line by line as it comes when asked"""
    log(f"{what}: {' '.join(str(part) for part in command)}")
    lines = []
    with subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True) as process:
        for line in process.stdout:
            lines.append(line)
            if echo:
                print(line, end="", flush=True)
    output = "".join(lines)
    if process.returncode != 0:
        if not echo:
            print(output, end="")
        raise BenchError(f"{what} exited with {process.returncode}")
    return output


def main():
    params = Path(os.environ.get("LOGIC_PARAMS", PARAMS))
    try:
        if not params.is_file():
            raise BenchError(f"no parameter file {params}")
        count = power_up_count(os.environ.get("LOGIC_POWER_UP"))
        folder = bench_folder(count)
        bench = folder / "logic_bench"
        log(f"power-up count {count}")

        # Build the Verilator bench around the model
        run(["make", "-s", f"LOGIC_POWER_UP={count}", f"LOGIC_DIR={folder.relative_to(ROOT)}",
             str(bench.relative_to(ROOT))], "build")

        # Cases, with the bench's own totals kept out of the figures
        misses = read_misses(MISSES.read_text()) if MISSES.is_file() else {}
        output = run([str(bench), str(params)], "cases")
        for line in output.splitlines():
            if not FIGURE_LINE.match(line):
                print(line, flush=True)
        verdicts, cases, failures = parse_cases(output)
        unlisted = count_failures(verdicts, misses)
        log(f"{cases} cases, {failures} failed, {failures - unlisted} of them listed misses")
        for name, reason in misses.items():
            print(f"listed miss {name}: {reason}", flush=True)
        print(f"cases = {cases}")
        print(f"listed_misses = {len(misses)}")
        print(f"failures = {unlisted}", flush=True)

        # Reset test in Icarus from an all-unknown start
        BUILD.mkdir(parents=True, exist_ok=True)
        sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
        image = BUILD / "reset_test.vvp"
        run(["iverilog", "-g2012", "-s", "reset_test", "-o", str(image),
             str(ROOT / "bench" / "logic" / "reset_test.sv"), *sources], "reset build")
        output = run(["vvp", "-n", str(image)], "reset test")
        for line in output.splitlines():
            if line.startswith("reset: "):
                print(line, flush=True)
        unknowns = parse_reset(output)
        print(f"reset_unknowns = {unknowns}")
    except BenchError as error:
        log(f"error: {error}")
        return 1
    finally:
        usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
        print(f"bench_cpu_s = {sum(u.ru_utime + u.ru_stime for u in usage):.1f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
