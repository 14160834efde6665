"""Flow report reader"""

import json
import math
import re
from pathlib import Path

SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
SECTION = re.compile(r"^Corner: (\S+) (setup|hold)\s*$")
PATH_CORNER = re.compile(r"^Corner: (\S+)\s*$")
PATH_TYPE = re.compile(r"^Path Type: (\S+)\s*$")
POWER_TITLE = re.compile(r"^\S+ report_power\s*$")
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%\s*$")
RULE = re.compile(r"^=+\s*$")
DRC_ENTRY = re.compile(r"^\s*violation type:")
ANTENNA_NETS = re.compile(r"Found (\S+) net violations")
PATH_DELAY = {"setup": "max", "hold": "min"}
REFERENCE_VIEW = "lock_slow"
VIEW = re.compile(r"^View: (\S+) (lock|\S+ MHz)\s*$")
CHECK = re.compile(r"^Check: (\S+) (setup|hold)\s*$")
WORST = re.compile(r"^Worst: (\S+) (setup|hold) (\S+)\s*$")


class ReportError(Exception):
    pass


def number(text, what):
    """A finite float, or a ReportError naming what was read."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ReportError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{what}: {text!r} is not finite")
    return value


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text(errors="replace")


def metrics(path):
    """The metrics json that a flow step writes beside its log."""
    try:
        data = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not json ({error})") from None
    if not isinstance(data, dict):
        raise ReportError(f"{path}: not a metrics table")
    return data


def metric(data, key, source):
    if key not in data:
        raise ReportError(f"{source}: no {key}")
    return number(data[key], f"{source} {key}")


def corner_slacks(text, corners):
    """Worst setup and hold slack of each corner, from report_checks sections."""
    found = {}
    current = None
    for line in text.splitlines():
        header = SECTION.match(line)
        if header:
            current = header.groups()
            if current in found:
                raise ReportError(f"corner report: {current[0]} {current[1]} twice")
            found[current] = []
            continue
        path_corner = PATH_CORNER.match(line)
        path_type = PATH_TYPE.match(line)
        slack = SLACK.match(line)
        if not (path_corner or path_type or slack):
            continue
        if current is None:
            raise ReportError("corner report: a path before any corner header")
        corner, check = current
        if path_corner and path_corner.group(1) != corner:
            raise ReportError(f"corner report: a {path_corner.group(1)} path under {corner}")
        if path_type and path_type.group(1) != PATH_DELAY[check]:
            raise ReportError(f"corner report: a {path_type.group(1)} path under {check}")
        if slack:
            found[current].append(number(slack.group(1), f"{corner} {check} slack"))

    extra = sorted({corner for corner, _ in found} - set(corners))
    if extra:
        raise ReportError(f"corner report: unexpected corner {', '.join(extra)}")
    result = {}
    for corner in corners:
        result[corner] = {}
        for check in ("setup", "hold"):
            if (corner, check) not in found:
                raise ReportError(f"corner report: no {check} section for {corner}")
            result[corner][check] = worst(found[(corner, check)])
    return result


def view_slacks(text, views):
    """Rate and worst setup and hold slack of each view, from the search sessions.

    views maps each view to the fb rate in MHz that its session must have used, or to
    None for a session at the lock rate.
    """
    rates = {}
    paths = {}
    worsts = {}
    current = None
    for line in text.splitlines():
        header = VIEW.match(line)
        if header:
            view, rate = header.groups()
            if view in rates:
                raise ReportError(f"search report: view {view} twice")
            rates[view] = None if rate == "lock" else number(rate.split()[0], f"{view} rate")
            current = None
            continue
        check = CHECK.match(line)
        if check:
            current = check.groups()
            if current[0] not in rates:
                raise ReportError(f"search report: {current[0]} {current[1]} before its view")
            if current in paths:
                raise ReportError(f"search report: {current[0]} {current[1]} twice")
            paths[current] = []
            continue
        path_corner = PATH_CORNER.match(line)
        path_type = PATH_TYPE.match(line)
        slack = SLACK.match(line)
        total = WORST.match(line)
        if not (path_corner or path_type or slack or total):
            continue
        if current is None:
            raise ReportError("search report: a path before any check header")
        view, kind = current
        if path_corner:
            raise ReportError(f"search report: a {path_corner.group(1)} corner in the {view} session")
        if path_type and path_type.group(1) != PATH_DELAY[kind]:
            raise ReportError(f"search report: a {path_type.group(1)} path under {view} {kind}")
        if slack:
            paths[current].append(number(slack.group(1), f"{view} {kind} slack"))
        if total:
            if total.group(1, 2) != current:
                raise ReportError(f"search report: worst of {' '.join(total.group(1, 2))} "
                                  f"under {view} {kind}")
            if current in worsts:
                raise ReportError(f"search report: two worst lines for {view} {kind}")
            worsts[current] = number(total.group(3), f"{view} {kind} worst slack")
            current = None

    extra = sorted(set(rates) - set(views))
    if extra:
        raise ReportError(f"search report: unexpected view {', '.join(extra)}")
    result = {}
    for view, rate in views.items():
        if view not in rates:
            raise ReportError(f"search report: no session for {view}")
        if (rate is None) != (rates[view] is None) or (
                rate is not None and abs(rates[view] - rate) > 0.005):
            raise ReportError(f"search report: {view} ran at {rates[view]}, not {rate}")
        result[view] = {}
        for kind in ("setup", "hold"):
            key = (view, kind)
            if key not in paths:
                raise ReportError(f"search report: no {kind} section for {view}")
            if key not in worsts:
                raise ReportError(f"search report: no worst {kind} slack for {view}")
            listed = worst(paths[key])
            # The paths and the worst line both have four decimals
            if abs(listed - worsts[key]) > 0.0005:
                raise ReportError(f"search report: {view} {kind} paths give {listed:.4f} ns, "
                                  f"the session {worsts[key]:.4f} ns")
            result[view][kind] = listed
    return result


def corner_power(text, corners):
    """Total power of each corner in W, from the report_power section of a stage report."""
    found = {}
    current = None
    inside = False
    for line in text.splitlines():
        if POWER_TITLE.match(line):
            inside = True
            continue
        if not inside:
            continue
        if RULE.match(line):
            break
        header = PATH_CORNER.match(line)
        if header:
            current = header.group(1)
            if current in found:
                raise ReportError(f"power report: {current} twice")
            continue
        total = POWER_TOTAL.match(line)
        if total:
            if current is None:
                raise ReportError("power report: a total before any corner header")
            found[current] = number(total.group(4), f"{current} total power")
            current = None
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise ReportError(f"power report: no total for {', '.join(missing)}")
    return {corner: found[corner] for corner in corners}


def drc_count(text):
    """Violations listed in the detailed router's DRC report."""
    return sum(1 for line in text.splitlines() if DRC_ENTRY.match(line))


def antenna_count(text):
    """Nets that break the antenna rule at the router's last check_antennas."""
    counts = ANTENNA_NETS.findall(text)
    if not counts:
        raise ReportError("route log: no antenna check")
    last = counts[-1]
    if not last.isdigit():
        raise ReportError(f"route log: antenna count {last!r}")
    return int(last)


def search_figures(text, rates, gated, figures):
    """Bench figures of the search sessions, checked against the flow's slow corner.

    rates maps each search view to its fb rate in MHz, and gated names the views whose
    worst makes the search figures. The lock_slow session must give the same worst slack
    as the flow's own slow corner in figures.
    """
    slacks = view_slacks(text, {**rates, REFERENCE_VIEW: None})
    for check in ("setup", "hold"):
        own = slacks[REFERENCE_VIEW][check]
        if f"{check}_slack_slow_ns" not in figures:
            raise ReportError(f"no slow-corner {check} slack to compare the session with")
        flow = figures[f"{check}_slack_slow_ns"]
        if abs(own - flow) > 0.0005:
            raise ReportError(f"{check} slack: the session gives {own:.4f} ns at the lock rate, "
                              f"the flow's slow corner {flow:.4f} ns")
    result = {}
    for check in ("setup", "hold"):
        result[f"search_{check}_slack_ns"] = worst([slacks[view][check] for view in gated])
        for view in rates:
            result[f"search_{check}_slack_{view}_ns"] = slacks[view][check]
    for view in rates:
        result[f"search_fb_{view}_mhz"] = rates[view]
    return result


def worst(values):
    if not values:
        raise ReportError("no slack to pick a worst from")
    return min(values)


def collect(report_dir, log_dir, corners):
    """Figures of a finished run, from the flow's own reports and metrics."""
    report_dir = Path(report_dir)
    log_dir = Path(log_dir)

    # Count the router's violations
    route = metrics(log_dir / "5_2_route.json")
    drc = drc_count(read_text(report_dir / "5_route_drc.rpt"))
    drc_metric = metric(route, "detailedroute__route__drc_errors", "5_2_route.json")
    if drc != drc_metric:
        raise ReportError(f"DRC report lists {drc} violations, the metrics {drc_metric:g}")
    antenna = antenna_count(read_text(log_dir / "5_2_route.log"))
    antenna_metric = metric(route, "detailedroute__antenna__violating__nets", "5_2_route.json")
    if antenna != antenna_metric:
        raise ReportError(f"route log gives {antenna} antenna nets, the metrics {antenna_metric:g}")

    # Pick the worst slack of both corners
    final = metrics(log_dir / "6_report.json")
    slacks = corner_slacks(read_text(report_dir / "6_corners.rpt"), corners)
    figures = {"route_violations": drc + antenna, "drc_violations": drc,
               "antenna_violations": antenna}
    for check in ("setup", "hold"):
        per_corner = [slacks[corner][check] for corner in corners]
        overall = metric(final, f"finish__timing__{check}__ws", "6_report.json")
        # The corner report has four decimals, so its worst must agree within 0.5 ps
        if abs(worst(per_corner) - overall) > 0.0005:
            raise ReportError(f"{check} slack: corners give {worst(per_corner):.4f} ns, "
                              f"the flow {overall:.4f} ns")
        figures[f"{check}_slack_ns"] = worst(per_corner)
        for corner in corners:
            figures[f"{check}_slack_{corner}_ns"] = slacks[corner][check]

    # Size and power of the routed block
    figures["cell_count"] = metric(final, "finish__design__instance__count__stdcell",
                                   "6_report.json")
    figures["area_um2"] = metric(final, "finish__design__instance__area__stdcell",
                                 "6_report.json")
    power = corner_power(read_text(report_dir / "6_finish.rpt"), corners)
    for corner in corners:
        figures[f"power_{corner}_mw"] = power[corner] * 1e3
    figures["power_mw"] = max(power.values()) * 1e3
    return figures
