#!/usr/bin/env python3
"""Controller through OpenROAD-flow-scripts"""

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import reports  # noqa: E402

PLATFORM = "sky130hd"
DESIGN = "txpll_ctrl"
CORNERS = ("slow", "fast")
STAGE = re.compile(r"^Running (\S+), stage (\S+)")
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib"

# Fastest fb of the search at each view
# fb with the ring at band 8, vctrl at vmid and N = 16, from the model bench's ring
# tables at tt 27 C, ff_cold -40 C and ss_hot 125 C (schematic ring, commit 0babadb), raised by 10%
SEARCH_MARGIN = 1.1
SEARCH_VIEWS = {
    "typical": ("tt_025C_1v80", 70.4),
    "fast": ("ff_n40C_1v95", 103.0),
    "slow": ("ss_100C_1v60", 52.1),
}
SEARCH_GATED = ("typical", "fast")
REFERENCE_LIBRARY = "ss_100C_1v60"


def log(message):
    print(f"flow: {message}", file=sys.stderr, flush=True)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def work_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"
    return ROOT / "build" / "flow"


def threads():
    value = os.environ.get("FLOW_THREADS", "1")
    if not value.isdigit() or not 1 <= int(value) <= 2:
        raise reports.ReportError(f"FLOW_THREADS must be 1 or 2, not {value!r}")
    return int(value)


def library_file(name):
    return Path(os.environ["PDK_ROOT"]) / LIBERTY / f"sky130_fd_sc_hd__{name}.lib"


def clean_environment(work):
    """The caller's environment without make's settings, with HOME inside work."""
    env = {key: value for key, value in os.environ.items()
           if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    env["HOME"] = str(work / "home")
    return env


def check_inputs():
    """Fail early on a missing tool, kit view or project file."""
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise reports.ReportError(f"{name} is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    libraries = {"ss_100C_1v60", "ff_n40C_1v95", REFERENCE_LIBRARY}
    libraries |= {library for library, _ in SEARCH_VIEWS.values()}
    needed = [
        flow_home / "Makefile",
        flow_home / "platforms" / PLATFORM / "config.mk",
        *(library_file(name) for name in sorted(libraries)),
        ROOT / "flow/config.mk",
        ROOT / "flow/constraint.sdc",
        ROOT / "flow/corners.tcl",
        ROOT / "flow/search.tcl",
    ]
    missing = [str(path) for path in needed if not path.is_file()]
    if not sorted(ROOT.glob("rtl/*.sv")):
        missing.append(str(ROOT / "rtl/*.sv"))
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            missing.append(tool)
    if missing:
        raise reports.ReportError("missing: " + ", ".join(missing))
    return flow_home


def run_flow(flow_home, work, count):
    """Run the stock flow to the final report, with every file it writes under work."""
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # Drop the calling make's settings and give KLayout a home of its own, because it
    # writes its settings there
    env = clean_environment(work)
    (work / "home").mkdir()
    command = [
        "make", "-f", str(flow_home / "Makefile"),
        f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}",
        f"WORK_HOME={work}",
        f"FLOW_HOME={flow_home}",
        f"NUM_CORES={count}",
        f"POST_FINAL_REPORT_TCL={ROOT / 'flow/corners.tcl'}",
        "finish",
    ]
    log(f"running ORFS {PLATFORM} in {work} with {count} thread(s)")
    with open(work / "make.log", "w") as output:
        process = subprocess.Popen(command, cwd=work, env=env, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            output.write(line)
            match = STAGE.match(line)
            if match:
                log(f"stage {match.group(2)}")
        status = process.wait()
    if status != 0:
        tail = (work / "make.log").read_text().splitlines()[-20:]
        for line in tail:
            log(f"| {line}")
        raise reports.ReportError(f"the flow stopped with status {status}, see {work / 'make.log'}")


def run_search(work):
    """Time the routed design at the search rate, one library view per session."""
    results = work / "results" / PLATFORM / DESIGN / "base"
    report = work / "reports" / PLATFORM / DESIGN / "base" / "6_search.rpt"
    if report.exists():
        report.unlink()
    sessions = [(reports.REFERENCE_VIEW, REFERENCE_LIBRARY, "lock")]
    rates = {}
    for view, (library, ring_fb) in SEARCH_VIEWS.items():
        rates[view] = round(ring_fb * SEARCH_MARGIN, 3)
        sessions.append((view, library, f"{rates[view]:.3f}"))

    env = clean_environment(work)
    for view, library, rate in sessions:
        pace = "the lock rate" if rate == "lock" else f"{rate} MHz"
        log(f"timing {view} ({library}) with fb at {pace}")
        env.update(SEARCH_VIEW=view, SEARCH_LIBERTY=str(library_file(library)),
                   SEARCH_FB_MHZ=rate, SEARCH_SDC=str(ROOT / "flow/constraint.sdc"),
                   SEARCH_REPORT=str(report), RESULTS_DIR=str(results))
        session_log = work / f"search_{view}.log"
        with open(session_log, "w") as output:
            status = subprocess.call(
                ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
                 str(ROOT / "flow/search.tcl")],
                cwd=work, env=env, stdout=output, stderr=subprocess.STDOUT)
        if status != 0:
            for line in session_log.read_text().splitlines()[-10:]:
                log(f"| {line}")
            raise reports.ReportError(f"the {view} session stopped with status {status}")
    return report, rates


def main():
    try:
        flow_home = check_inputs()
        work = work_folder()
        run_flow(flow_home, work, threads())

        log("reading the reports")
        figures = reports.collect(
            work / "reports" / PLATFORM / DESIGN / "base",
            work / "logs" / PLATFORM / DESIGN / "base",
            CORNERS,
        )

        report, rates = run_search(work)
        log("reading the search report")
        figures.update(reports.search_figures(reports.read_text(report), rates,
                                              SEARCH_GATED, figures))
    except reports.ReportError as error:
        log(f"FAILED: {error}")
        print(f"bench_cpu_s = {cpu_seconds():.1f}")
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:g}")
    print(f"bench_cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
