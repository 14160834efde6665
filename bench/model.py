"""Loop model bench"""

import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
from benchlib import MeasureError, model_program  # noqa: E402
from benchlib.params import write_params  # noqa: E402

RING_VOLTAGES = [0.4, 0.65, 0.9, 1.15, 1.4]
PUMP_VOLTAGES = [0.4, 0.9, 1.4]
PFD_ERRORS = [-1e-9, -200e-12, -50e-12, -10e-12, 0.0, 10e-12, 50e-12, 200e-12, 1e-9]
RATIO_CODES = [0, 1, 2, 3, 4]

# The ring's lag is measured in the band that locks at 1.2 GHz nearest the middle of the range
LAG_TARGET_HZ = 1.2e9
LAG_MIDDLE_V = 0.9

# Lock voltages within 15 mV share one detector run at their mean, because the slope
# moves by about 1% in 10 mV and each run costs 25 to 40 s.
LOCK_MERGE_V = 15e-3

# Figures that each model call must print
MODEL_FIGURES = [
    ("check", ()),
    ("coldstart", ("cold_start_us",)),
    ("holdover", ("holdover_drift_pct",)),
    ("margin", ("phase_margin_min_deg",)),
    ("searched", ("margin_searched_deg", "crossover_low_mhz", "crossover_high_mhz",
                  "detector_gain_ratio", "kvco_over_f_spread", "icp_r_v")),
]

COLDSTART_LINE = re.compile(r"^coldstart ratio (\d+) \(N = \d+\): band (\d+), vctrl (\S+) V, lock (\d+),")

def log(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def call_model(command, params, folder, program=None, label=None):
    """One model call, returning what it printed. Its output goes to a log in folder."""
    text = model_program.call([command, params], Path(folder) / f"model_{label or command}.log", program)
    for line in text.splitlines():
        log(f"{label or command}: {line}")
    return text


def run_model(command, params, folder, program=None):
    """One model call and its figures."""
    return model_program.figures(call_model(command, params, folder, program))


def model_figures(params, folder, program=None):
    """The figures of the model rows, each from its own call."""
    result = {}
    for command, figures in MODEL_FIGURES:
        found = run_model(command, params, folder, program)
        for figure in figures:
            if figure not in found:
                raise MeasureError(f"txpll_model {command} printed no {figure}")
            result[figure] = found[figure]
    return result


def lock_points(text, ratios=RATIO_CODES):
    """Band and vctrl at the end of each ratio's cold start, {ratio: (band, volts)}."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("coldstart ratio"):
            continue
        match = COLDSTART_LINE.match(line)
        if not match:
            raise MeasureError(f"cannot read the cold-start line '{line}'")
        ratio, band, word, lock = match.groups()
        try:
            volts = float(word)
        except ValueError:
            raise MeasureError(f"the cold start of ratio {ratio} ends at vctrl {word!r}") from None
        if not 0 < volts < 2:
            raise MeasureError(f"the cold start of ratio {ratio} ends at {volts} V")
        if lock != "1":
            raise MeasureError(f"ratio {ratio} has not locked at the end of its cold start")
        if int(ratio) in found:
            raise MeasureError(f"ratio {ratio} is given twice")
        found[int(ratio)] = (int(band), volts)
    missing = [code for code in ratios if code not in found]
    if missing:
        raise MeasureError(f"no cold start for ratio {', '.join(str(code) for code in missing)}")
    return found


def lock_voltages(points, merge=LOCK_MERGE_V):
    """Distinct lock voltages in rising order, those within merge of a group's lowest taken as their mean."""
    volts = sorted(volts for _, volts in points.values())
    groups = []
    for value in volts:
        if groups and value - groups[-1][0] <= merge:
            groups[-1].append(value)
        else:
            groups.append([value])
    return [sum(group) / len(group) for group in groups]


def lag_point(ring, voltages, target=LAG_TARGET_HZ, middle=LAG_MIDDLE_V):
    """Band and control voltage at which the ring runs at target nearest the middle voltage."""
    best = None
    for band, table in ring.items():
        if not table[0] <= target <= table[-1]:
            continue
        volts = float(np.interp(target, table, voltages))
        if best is None or abs(volts - middle) < abs(best[1] - middle):
            best = (band, volts)
    if best is None:
        raise MeasureError(f"no band reaches {target / 1e9:g} GHz")
    return best


def measure(bench):
    """Every block figure that the model takes at this corner, with the detector's
    gain from the coarse table at 0.9 V, and the measurements themselves."""
    filter_rc = bench.lpf()
    pump = bench.pump(PUMP_VOLTAGES)
    detector = bench.detector(PFD_ERRORS, cycle_voltages=PUMP_VOLTAGES)
    dividers = bench.dividers(RATIO_CODES)
    ring = bench.ring(range(16), RING_VOLTAGES)

    # Take the ring's lag where the loop locks at 1.2 GHz
    band, volts = lag_point(ring, RING_VOLTAGES)
    response = bench.ring_response(band, volts)
    log(f"ring lag {response['lag_s'] * 1e9:.3f} ns in band {band} at {volts:.3f} V")

    static, slope = blocks.locked_gain(detector["phase"], detector["charge"])
    coarse = {"vctrl": [0.9], "slope": [slope], "static": [static]}
    params = blocks.parameters(os.environ["SIGNOFF_CORNER"], bench.vdd, float(os.environ["SIGNOFF_TEMP"]),
                               ring=ring, ring_voltages=RING_VOLTAGES, pump=pump, pump_voltages=PUMP_VOLTAGES,
                               detector=detector, dividers=dividers, lpf=filter_rc,
                               ring_lag=response["lag_s"], gain=coarse)
    return params, {"pump": pump, "detector": detector, "dividers": dividers, "ring": ring, "lpf": filter_rc,
                    "ring_lag": response["lag_s"], "coarse_static": static}


def searched_gain(bench, points, coarse_static):
    """Detector gain about the locked static phase at each voltage where the search locks."""
    gain = {"vctrl": [], "slope": [], "static": []}
    for volts in lock_voltages(points):
        static, slope = bench.detector_gain(round(volts, 4), coarse_static)
        gain["vctrl"].append(round(volts, 4))
        gain["slope"].append(slope)
        gain["static"].append(static)
    return gain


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
        ("ring_lag_ns", params["ring_lag_s"] * 1e9),
        ("static_phase_min_ps", min(params["pfd_gain_static_s"]) * 1e12),
        ("static_phase_max_ps", max(params["pfd_gain_static_s"]) * 1e12),
    ]


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    bench = blocks.Blocks()
    log(f"corner {os.environ['SIGNOFF_CORNER']}, {bench.vdd} V, {os.environ['SIGNOFF_TEMP']} C")
    params, found = measure(bench)

    # Find where the search locks at each ratio, and measure the detector there
    first = bench.folder / "params_coarse.txt"
    write_params(first, params, f"bench/model.py at {params['corner']}, {params['temp_c']:g} C, "
                                "detector gain from the coarse table")
    points = lock_points(call_model("coldstart", first, bench.folder, label="coldstart_coarse"))
    gain = searched_gain(bench, points, found["coarse_static"])
    params = blocks.parameters(params["corner"], bench.vdd, params["temp_c"], ring=found["ring"],
                               ring_voltages=RING_VOLTAGES, pump=found["pump"], pump_voltages=PUMP_VOLTAGES,
                               detector=found["detector"], dividers=found["dividers"], lpf=found["lpf"],
                               ring_lag=found["ring_lag"], gain=gain)

    # Write the parameter file, and a copy where make model-params asks for one
    path = bench.folder / "params.txt"
    write_params(path, params, f"bench/model.py at {params['corner']}, {params['temp_c']:g} C")
    copy = os.environ.get("MODEL_PARAMS_OUT")
    if copy:
        write_params(copy, params, "make model-params")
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
    except (MeasureError, KeyError) as err:
        print(f"model: {err}", file=sys.stderr)
        sys.exit(1)
