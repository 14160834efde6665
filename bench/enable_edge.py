"""First comparison after the pump is enabled"""

import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import phase  # noqa: E402
from benchlib import waves, wrdata  # noqa: E402

MeasureError = phase.MeasureError

PERIOD = blocks.REF_PERIOD
FIRST_EDGE = blocks.PFD_FIRST_EDGE
WINDOW_LEAD = blocks.PFD_LEAD

# Phase errors of the loop bench's two steps, fb early
ERRORS = {"50ps": -50e-12, "1ns": -1e-9}

# The loop bench ramps pump_en over 50 ps and ends the ramp at the fb edge
ENABLE_RAMP = 50e-12
ENABLE_LEAD = 25e-12

# Locked cycles before the error cycles of the steady runs. cpbias filters its
# bias lines with about 19 ns, so five cycles leave them settled.
LOCKED_CYCLES = 5
MEASURED_CYCLES = 3

# Locked voltages of the loop bench (doc/notes/loop.md), used when ENABLE_VCTRL is not set
LOCK_VOLTS = {"tt": 0.8880, "ss_hot": 0.8168, "ff_cold": 0.9257}

# Switch nodes and bias lines sampled just before the first measured fb edge
PROBES = ["v(xcp.pc)", "v(xcp.nc)", "v(xcp.vdump)", "v(biasp)", "v(biasn)"]
# Gates of the main switches, MN2 on while gn2 is high and MP2 while gp2 is low
GATES = ["v(xcp.gn2)", "v(xcp.gp2)"]
VECTORS = ["v(ref)", "v(fb)", "v(up)", "v(dn)", "v(pump_en)", "v(vctrl)", "i(vsense)", *GATES, *PROBES]

# Runs of each error. The pump is enabled from the start (on), never (off), 25 ps
# before the first measured fb edge (edge), or half a period before the first
# measured cycle with no request pending (early). Before the measured cycles come
# a lone fb edge (lone), one locked pair with the pump idle (pair), or
# LOCKED_CYCLES locked cycles with the pump working (locked).
CASES = {
    "first": ("edge", "lone", "filter"),
    "paired": ("edge", "pair", "filter"),
    "idle": ("early", "pair", "filter"),
    "steady": ("on", "locked", "filter"),
    "held": ("on", "locked", "held"),
    "disabled": ("off", "lone", "filter"),
    "model": ("on", "locked", "held"),
}
SPLIT = [("dnreq", "first", "paired"), ("enable", "paired", "idle"),
         ("idle", "idle", "steady"), ("filter", "steady", "held")]


def log(text):
    print(f"enable_edge: {text}", file=sys.stderr, flush=True)


# Measurements

def check_record(time, signals):
    """Fail on a record that is short, garbled or out of order."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 3:
        raise MeasureError("the record holds fewer than three time points")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise MeasureError("the record's time is not finite and rising")
    for k, signal in enumerate(signals):
        signal = np.asarray(signal, dtype=float)
        if signal.shape != time.shape:
            raise MeasureError(f"vector {k} holds {signal.size} points against {time.size} times")
        if not np.all(np.isfinite(signal)):
            raise MeasureError(f"vector {k} holds a value that is not finite")


def high_spans(time, value, level, start, stop):
    """Spans where value lies above level inside start..stop, clipped to the window."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("a signal does not hold one value for each time point")
    if time[0] > start or time[-1] < stop or not start < stop:
        raise MeasureError(f"the record does not cover {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, value)
    rises = list(waves.crossings(grid, values, level, rising=True))
    falls = list(waves.crossings(grid, values, level, rising=False))
    if values[0] > level:
        rises.insert(0, start)
    if values[-1] > level:
        falls.append(stop)
    if len(rises) != len(falls) or any(fall < rise for rise, fall in zip(rises, falls)):
        raise MeasureError(f"edges do not pair up between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return list(zip(rises, falls))


def gated_width(time, request, enable, level, start, stop):
    """Time inside start..stop that request and enable are both above level."""
    total = 0.0
    for low, high in high_spans(time, request, level, start, stop):
        for gate_low, gate_high in high_spans(time, enable, level, start, stop):
            total += max(0.0, min(high, gate_high) - max(low, gate_low))
    return total


def high_width(time, value, level, start, stop):
    return sum(fall - rise for rise, fall in high_spans(time, value, level, start, stop))


def one_crossing(time, value, level, start, stop, name):
    found = waves.crossings(time, value, level)
    found = found[(found > start) & (found < stop)]
    if len(found) != 1:
        raise MeasureError(f"{name} rises {len(found)} times between {start * 1e9:.3f} and {stop * 1e9:.3f} ns, not once")
    return float(found[0])


def cycle_figures(record, edge, level, held=False):
    """Charge, phase error, pump widths and change of vctrl of the cycle whose
    reference edge is planned at edge.

    The charge is taken from WINDOW_LEAD before edge over one period, as the
    detector bench takes it. The change of vctrl is taken as the loop bench
    takes it, between 1 ns means that end 1 ns before the earlier edge and
    start 1 ns after the later one.
    """
    time = record["time"]
    start, stop = edge - WINDOW_LEAD, edge + PERIOD - WINDOW_LEAD
    t_ref = one_crossing(time, record["v(ref)"], level, start, stop, "ref")
    t_fb = one_crossing(time, record["v(fb)"], level, start, stop, "fb")
    gn2, gp2 = record["v(xcp.gn2)"], record["v(xcp.gp2)"]
    result = {
        "charge": waves.integral(time, record["i(vsense)"], start, stop),
        "error": t_fb - t_ref,
        "dn_width": gated_width(time, record["v(dn)"], record["v(pump_en)"], level, start, stop),
        "up_width": gated_width(time, record["v(up)"], record["v(pump_en)"], level, start, stop),
        "dn_switch": high_width(time, gn2, level, start, stop),
        "up_switch": high_width(time, -gp2, -level, start, stop),
    }
    result["net_width"] = result["up_width"] - result["dn_width"]
    result["net_switch"] = result["up_switch"] - result["dn_switch"]

    # Time the DN switch and the detector's dn output from the fb edge
    for name, signal in (("dn_switch_on", gn2), ("dn_output", record["v(dn)"])):
        spans = high_spans(time, signal, level, start, stop)
        result[name] = spans[0][0] - t_fb if spans and spans[0][0] > start else math.nan
    if held:
        result["vctrl_change"] = math.nan
    else:
        first, last = min(t_ref, t_fb), max(t_ref, t_fb)
        result["vctrl_change"] = (phase.window_mean(time, record["v(vctrl)"], last + 1e-9, last + 2e-9)
                                  - phase.window_mean(time, record["v(vctrl)"], first - 2e-9, first - 1e-9))
    return result


def enable_lead(record, level, fb_after):
    """Time from pump_en crossing level to the first fb edge after fb_after."""
    time = record["time"]
    enables = waves.crossings(time, record["v(pump_en)"], level)
    if len(enables) != 1:
        raise MeasureError(f"pump_en rises {len(enables)} times, not once")
    fb = waves.crossings(time, record["v(fb)"], level)
    return waves.first_after(fb, fb_after) - float(enables[0])


def split(charges):
    """Parts of the first comparison's excess over the detector bench's charge.

    charges maps first, paired, idle, steady and held to the charge of the
    first measured cycle. Each part is the difference of two neighbouring runs
    in SPLIT, so the parts add up to first - held.
    """
    parts = {}
    for part, upper, lower in SPLIT:
        for name in (upper, lower):
            if name not in charges:
                raise MeasureError(f"no charge of the {name} run")
            if not math.isfinite(charges[name]):
                raise MeasureError(f"the {name} run's charge is not finite")
        parts[part] = charges[upper] - charges[lower]
    parts["excess"] = charges["first"] - charges["held"]
    return parts


# Decks

def plan(case, error, driver):
    """Reference and fb edges, enable waveform, measured cycle edges and load of one run.

    driver is the delay from a source edge to the detector's input, so that an
    enable tied to the fb edge lands where the loop bench puts it.
    """
    if case not in CASES:
        raise MeasureError(f"no run named {case}")
    enable, history, load = CASES[case]
    before = LOCKED_CYCLES if history == "locked" else 1
    edges = [FIRST_EDGE + k * PERIOD for k in range(before + MEASURED_CYCLES)]
    measured = edges[before:]
    ref_edges = list(measured)
    fb_edges = [edge + error for edge in measured]
    if history == "lone":
        fb_edges.insert(0, edges[0])
    else:
        ref_edges = edges[:before] + ref_edges
        fb_edges = edges[:before] + fb_edges

    # Hold pump_en low until its ramp, which ends at the fb edge for the loop's timing
    if enable == "edge":
        rise = measured[0] + error + driver - ENABLE_RAMP / 2 - ENABLE_LEAD
    elif enable == "early":
        rise = measured[0] - PERIOD / 2
    else:
        rise = None
    return {"case": case, "enable": enable, "rise": rise, "load": load, "ref_edges": ref_edges,
            "fb_edges": fb_edges, "measured": measured, "stop": measured[-1] + PERIOD - WINDOW_LEAD / 2}


class Experiment(blocks.Blocks):
    """Detector deck of bench/blocks.py with pump_en driven, a sense source at the
    pump's vctrl pin, and the real filter or a held vctrl."""

    def __init__(self, vctrl, **kwargs):
        super().__init__(**kwargs)
        self.vctrl = vctrl

    def deck(self, run):
        hold = [(0.0, self.vctrl)]
        fine = list(run["ref_edges"]) + list(run["fb_edges"])
        if run["rise"] is not None:
            fine.append(run["rise"])
        load = None
        if run["load"] == "filter":
            load = ["* loop filter and the top's wire on vctrl, started at the locked voltage",
                    "xlpf vctrl preset presetb vmid vdd vss lpf",
                    "cw_vctrl vctrl vss 12f",
                    f".ic v(vctrl)={self.vctrl:.5f} v(xlpf.nz)={self.vctrl:.5f}"]
        text = self.detector_deck(run["ref_edges"], run["fb_edges"], 1.0, hold, fine, load=load)

        # Drive pump_en and sense the pump's current into vctrl
        if run["enable"] in ("on", "off"):
            enable = f"vpen pump_en {self.tie(run['enable'] == 'on')} 0"
        else:
            rise = run["rise"]
            enable = f"vpen pump_en 0 pwl(0 0 {rise:.6g} 0 {rise + ENABLE_RAMP:.6g} {self.vdd})"
        pump = "xcp up upb dn dnb pump_en preset presetb biasp biasn vmid vctrl vdd vss cpump"
        for old, new in (("vpen pump_en vdd 0", enable),
                         (pump, pump.replace(" vctrl ", " vcp ") + "\nvsense vcp vctrl 0")):
            if text.count(old) != 1:
                raise MeasureError(f"the detector deck does not hold '{old}' once")
            text = text.replace(old, new)
        return text + "\n* requests idle at the operating point, as in the loop bench\n.ic v(upreq)=0 v(dnreq)=0"

    def measure(self, run, tag):
        name = f"{run['case']}_{tag}"
        control = [f"tran 5p {run['stop']:.6g} 0 {blocks.PFD_MAX_STEP:.4g}",
                   f"wrdata {name}.dat " + " ".join(VECTORS)]
        self.run(name, self.deck(run), "\n".join(control))
        return figures(load_record(self.folder, f"{name}.dat"), run, self.level)


def load_record(folder, name):
    """Every vector of VECTORS from one wrdata file, checked, with its time."""
    try:
        table = wrdata.read(Path(folder) / name, VECTORS)
    except wrdata.WrdataError as err:
        raise MeasureError(str(err)) from err
    signals = [table[vector] for vector in VECTORS]
    check_record(table["time"], signals)
    return dict(zip(VECTORS, signals), time=table["time"])


def figures(record, run, level):
    """Figures of every measured cycle of a run, the enable's lead on the first
    measured fb edge, and the switch nodes 100 ps before that edge."""
    time = record["time"]
    held = run["load"] == "held"
    cycles = [cycle_figures(record, edge, level, held) for edge in run["measured"]]
    after = run["measured"][0] - WINDOW_LEAD
    fb_edge = waves.first_after(waves.crossings(time, record["v(fb)"], level), after)
    state = {vector: float(np.interp(fb_edge - 100e-12, time, record[vector])) for vector in PROBES + ["v(vctrl)"]}
    lead = enable_lead(record, level, after) if run["rise"] is not None else math.nan
    return {"cycles": cycles, "state": state, "lead": lead, "record": record}


def driver_delay(record, level, edges):
    """Mean delay from each planned source edge to the fb input's crossing."""
    fb = waves.crossings(record["time"], record["v(fb)"], level)
    return float(np.mean([waves.first_after(fb, edge - 200e-12) - edge for edge in edges]))


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def start_voltage(environment):
    """vctrl of every run, from ENABLE_VCTRL or the corner's locked voltage."""
    corner = environment.get("SIGNOFF_CORNER", "")
    text = environment.get("ENABLE_VCTRL", "")
    if text:
        try:
            volts = float(text)
        except ValueError:
            raise MeasureError(f"ENABLE_VCTRL '{text}' is not a voltage") from None
        if not 0.4 <= volts <= 1.4:
            raise MeasureError(f"ENABLE_VCTRL {volts:g} V lies outside the control range of 0.4 to 1.4 V")
        return volts
    if corner not in LOCK_VOLTS:
        raise MeasureError(f"no locked voltage for corner '{corner}', set ENABLE_VCTRL")
    return LOCK_VOLTS[corner]


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "")
    vctrl = start_voltage(os.environ)
    bench = Experiment(vctrl)
    log(f"corner {corner}, {os.environ.get('SIGNOFF_TEMP', '?')} C, vdd {bench.vdd} V, vctrl {vctrl:.4f} V")

    # Measure the pump's currents at the locked voltage
    pump = bench.pump([vctrl])
    up, down = float(pump["up"][0]), float(pump["dn"][0])
    print(f"vctrl_v = {vctrl:.4f}")
    print(f"pump_up_ua = {up * 1e6:.2f}")
    print(f"pump_dn_ua = {down * 1e6:.2f}")

    for tag, error in ERRORS.items():
        log(f"step of {error * 1e12:.0f} ps")

        # Run the steady case first, which gives the driver delay for the enable
        results = {}
        steady_plan = plan("steady", error, 0.0)
        results["steady"] = bench.measure(steady_plan, tag)
        driver = driver_delay(results["steady"]["record"], bench.level, steady_plan["fb_edges"][:LOCKED_CYCLES])
        log(f"fb driver delay {driver * 1e12:.1f} ps")
        for case in ("held", "first", "paired", "idle", "disabled"):
            results[case] = bench.measure(plan(case, error, driver), tag)

        # The model takes a pulse started at the enable as a pulse that long
        lead = results["first"]["lead"]
        results["model"] = bench.measure(plan("model", error - lead, driver), tag)

        # Report the first measured cycle of every run, and the later cycles of two
        for case, found in results.items():
            first = found["cycles"][0]
            print(f"q_{case}_{tag}_fc = {first['charge'] * 1e15:.3f}")
            print(f"error_{case}_{tag}_ps = {first['error'] * 1e12:.2f}")
            print(f"net_{case}_{tag}_ps = {first['net_width'] * 1e12:.2f}")
            print(f"switch_{case}_{tag}_ps = {first['net_switch'] * 1e12:.2f}")
            for name in ("dn_switch_on", "dn_output"):
                if math.isfinite(first[name]):
                    print(f"{name}_{case}_{tag}_ps = {first[name] * 1e12:.2f}")
            if math.isfinite(first["vctrl_change"]):
                print(f"dv_{case}_{tag}_mv = {first['vctrl_change'] * 1e3:.3f}")
            state = found["state"]
            log(f"{case} {tag}: before the fb edge pc {(state['v(xcp.pc)'] - state['v(vctrl)']) * 1e3:+.1f} mV, "
                f"nc {(state['v(xcp.nc)'] - state['v(vctrl)']) * 1e3:+.1f} mV, "
                f"vdump {(state['v(xcp.vdump)'] - state['v(vctrl)']) * 1e3:+.1f} mV from vctrl, "
                f"biasp {state['v(biasp)']:.4f} V, biasn {state['v(biasn)']:.4f} V")
        for case in ("first", "steady"):
            for index, cycle in enumerate(results[case]["cycles"][1:], start=2):
                print(f"q_{case}{index}_{tag}_fc = {cycle['charge'] * 1e15:.3f}")
                print(f"dv_{case}{index}_{tag}_mv = {cycle['vctrl_change'] * 1e3:.3f}")
        print(f"lead_{tag}_ps = {lead * 1e12:.2f}")
        print(f"driver_{tag}_ps = {driver * 1e12:.2f}")

        # Split the excess of the first comparison over the detector bench
        parts = split({case: found["cycles"][0]["charge"] for case, found in results.items()})
        for part, value in parts.items():
            print(f"part_{part}_{tag}_fc = {value * 1e15:.3f}")
        print(f"dnreq_expected_{tag}_fc = {-down * lead * 1e15:.3f}")

        # Extra DN time that the model would have to give a pulse enabled during its request
        extra = (results["model"]["cycles"][0]["charge"] - results["first"]["cycles"][0]["charge"]) / down
        print(f"enable_advance_{tag}_ps = {extra * 1e12:.2f}")
        first = results["first"]["cycles"][0]
        print(f"cap_first_{tag}_pf = {first['charge'] / first['vctrl_change'] * 1e12:.3f}")

    print(f"bench_cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as err:
        print(f"enable_edge: {err}", file=sys.stderr)
        sys.exit(1)
