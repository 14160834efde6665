"""Loop model bench"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "build" / "model" / "txpll_model"

RING_VOLTAGES = [0.4, 0.65, 0.9, 1.15, 1.4]
PUMP_VOLTAGES = [0.4, 0.9, 1.4]
PFD_ERRORS = [-1e-9, -200e-12, -50e-12, -10e-12, 0.0, 10e-12, 50e-12, 200e-12, 1e-9]
RATIO_CODES = [0, 1, 2, 3, 4]

# Figure that each model call must print, and the name it is printed under here
MODEL_FIGURES = [
    ("check", None),
    ("coldstart", "cold_start_us"),
    ("holdover", "holdover_drift_pct"),
    ("margin", "phase_margin_min_deg"),
]

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


def log(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def figures_of(text):
    """Every `name = number` line of a model run, as {name: float}."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise BenchError(f"{name} is printed as {word!r}, not a number") from None
        if value != value or value in (float("inf"), float("-inf")):
            raise BenchError(f"{name} is printed as {word}")
        if name in found:
            raise BenchError(f"{name} is printed twice")
        found[name] = value
    return found


def run_model(command, params, folder, program=MODEL):
    """One model call. Its output goes to a log beside the parameter file."""
    if not Path(program).is_file():
        raise BenchError(f"{program} is missing, run make model")
    done = subprocess.run([str(program), command, str(params)], capture_output=True, text=True, check=False)
    (Path(folder) / f"model_{command}.log").write_text(done.stdout + done.stderr)
    for line in done.stdout.splitlines():
        log(f"{command}: {line}")
    if done.returncode != 0:
        for line in done.stderr.splitlines():
            log(f"{command}: {line}")
        raise BenchError(f"txpll_model {command} exited with {done.returncode}")
    return figures_of(done.stdout)


def model_figures(params, folder, program=MODEL):
    """The figures of the model rows, each from its own call."""
    result = {}
    for command, figure in MODEL_FIGURES:
        found = run_model(command, params, folder, program)
        if figure is not None:
            if figure not in found:
                raise BenchError(f"txpll_model {command} printed no {figure}")
            result[figure] = found[figure]
    return result


def measure(bench):
    """Every block figure that the model takes, at this corner."""
    filter_rc = bench.lpf()
    pump = bench.pump(PUMP_VOLTAGES)
    detector = bench.detector(PFD_ERRORS, cycle_voltages=PUMP_VOLTAGES)
    dividers = bench.dividers(RATIO_CODES)
    ring = bench.ring(range(16), RING_VOLTAGES)
    return blocks.parameters(os.environ["SIGNOFF_CORNER"], bench.vdd, float(os.environ["SIGNOFF_TEMP"]),
                             ring=ring, ring_voltages=RING_VOLTAGES, pump=pump, pump_voltages=PUMP_VOLTAGES,
                             detector=detector, dividers=dividers, lpf=filter_rc)


def summary(params):
    """Block figures printed beside the rows, for the notes."""
    icp = params["pump_up_a"][PUMP_VOLTAGES.index(0.9)]
    return [
        ("filter_r_kohm", params["filter_r_ohm"] / 1e3),
        ("filter_c1_pf", params["filter_c1_f"] * 1e12),
        ("filter_c2_pf", params["filter_c2_f"] * 1e12),
        ("pump_up_ua_09", icp * 1e6),
        ("pump_dn_ua_09", params["pump_dn_a"][PUMP_VOLTAGES.index(0.9)] * 1e6),
        ("pump_idle_max_na", max(abs(v) for v in params["pump_idle_a"]) * 1e9),
        ("cycle_charge_max_fc", max(abs(v) for v in params["pump_cycle_charge_c"]) * 1e15),
        ("reset_ps", params["pfd_reset_pulse_s"] * 1e12),
        ("dead_zone_ps", params["pfd_dead_zone_s"] * 1e12),
        ("limited_pulse_ns", params["pfd_limited_pulse_s"] * 1e9),
        ("missing_edge_charge_fc", params["pfd_missing_edge_charge_c"] * 1e15),
        ("div_delay_ps", params["div_delay_s"] * 1e12),
        ("band0_ghz_14", params["ring_band_0_hz"][-1] / 1e9),
        ("band15_ghz_04", params["ring_band_15_hz"][0] / 1e9),
        ("vmid_v", params["vmid_v"]),
        ("preset_r_kohm", params["preset_r_ohm"] / 1e3),
    ]


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    bench = blocks.Blocks()
    log(f"corner {os.environ['SIGNOFF_CORNER']}, {bench.vdd} V, {os.environ['SIGNOFF_TEMP']} C")
    params = measure(bench)

    # Write the parameter file, and a copy where make model-params asks for one
    path = bench.folder / "params.txt"
    blocks.write_params(path, params, f"bench/model.py at {params['corner']}, {params['temp_c']:g} C")
    copy = os.environ.get("MODEL_PARAMS_OUT")
    if copy:
        blocks.write_params(copy, params, "make model-params")
        log(f"parameters copied to {copy}")

    for name, value in summary(params):
        print(f"{name} = {value:.6g}")
    measured_cpu = cpu_seconds()
    print(f"measure_cpu_s = {measured_cpu:.1f}")

    log("running the loop model")
    for name, value in model_figures(path, bench.folder).items():
        print(f"{name} = {value:.6g}")
    print(f"bench_cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (blocks.MeasureError, BenchError, KeyError) as err:
        print(f"model: {err}", file=sys.stderr)
        sys.exit(1)
