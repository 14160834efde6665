"""Ring phase noise at the locked point"""

import math
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
from benchlib import spice, waves  # noqa: E402

MeasureError = blocks.MeasureError

TARGET_HZ = 1.2e9

# Band search and lock voltage
SEARCH_START = 0b1000
SEARCH_BOUND = 1.4
SEARCH_STEPS = 55
LOCK_BOUND = 1.1
LOCK_STEPS = 110
LOCK_TOLERANCE = 2e-3
LOCK_RUNS = 3
GAIN_GUESS = 0.6e9
GAIN_SPAN = 0.02
CONTROL_RANGE = (0.4, 1.4)

# Charge kicks. Each node takes KICK_PHASES kicks, one every KICK_SPACING
# cycles, and the shift of a kick is read from the edges after KICK_WAIT
# cycles, by when the ring's amplitude has settled again.
RING_NODES = ("xvco.r0", "xvco.r1", "xvco.r2")
KICK_PHASES = 12
KICK_SPACING = 1.5
KICK_WAIT = 0.85
KICK_CHARGE = 2e-15
KICK_WIDTH = 10e-12
KICK_START = 4e-9
ISF_STEPS = 200
EDGE_SIGNALS = RING_NODES + ("ck",)
QUIET_BEFORE = 0.02e-12

# Device noise
NOISE_PER_DECADE = 4
WHITE_HZ = 2e8
BIAS_NODES = ("xvco.vbp", "xvco.vbn", "ifloor")
BIAS_STEP = {"xvco.vbp": 2e-6, "xvco.vbn": 2e-6, "ifloor": 0.5e-6}
BIAS_STEPS = 55
NOISE_CELLS = {"xvco": "vco", "xbias": "cgmbias"}

# The floor mirrors' gates sit behind a low-pass filter, so the ifloor line is
# read as the noise voltage on the gate node rather than as a current at the pin.
FLOOR_GATE = "floorgate"
FLOOR_HOLD_VOLTS = 0.9
FLOOR_PER_DECADE = 8
FLOOR_DC_HZ = 1e3
FET_MODEL = re.compile(r"sky130_fd_pr__[np]fet\w*", re.I)


def log(text):
    print(f"ring_noise: {text}", file=sys.stderr, flush=True)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def dbc(s_phi):
    """Single-sideband phase noise of a one-sided phase PSD."""
    return 10 * math.log10(s_phi / 2)


# Band search and lock

def search_band(frequency_at, target, start=SEARCH_START):
    """Band left by the controller's search, and the trial frequencies.

    From b3 down, the bit under trial is cleared when the ring at the trial
    code runs slower than target, because the detector then asks up more
    often, and the next lower bit is set for the following trial.
    """
    band = start
    trials = {}
    for bit in (3, 2, 1, 0):
        trials[band] = frequency_at(band)
        if not trials[band] > 0:
            raise MeasureError(f"band {band} has no frequency")
        next_band = band
        if trials[band] < target:
            next_band &= ~(1 << bit)
        if bit > 0:
            next_band |= 1 << (bit - 1)
        band = next_band
    return band, trials


def crossing(volts, freqs, target):
    """Voltage where the line through two ring points reaches target, and its slope."""
    (low_volts, high_volts), (low, high) = volts, freqs
    if not high_volts > low_volts:
        raise MeasureError("the ring points must rise in voltage")
    gain = (high - low) / (high_volts - low_volts)
    if not gain > 0:
        raise MeasureError(f"the ring does not speed up from {low_volts:.4f} to {high_volts:.4f} V")
    return low_volts + (target - low) / gain, gain


def print_value(text, name):
    """Value of an ngspice print line NAME = value."""
    return spice.printed(text, [name])[name]


def locked_point(bench, target_hz=TARGET_HZ):
    """Band of the search at vmid, the lock voltage in it and the ring gain there."""
    start = cpu_seconds()

    # Read vmid from the real cgmbias
    text = bench.run("ring_vmid", bench.ring_deck(SEARCH_START), "op\nprint v(vmid)")
    vmid = print_value(text, "v(vmid)")
    log(f"vmid is {vmid:.4f} V")

    # Search from b3 down with vctrl at vmid
    runs = []

    def frequency_at(band, volts=vmid):
        bound = SEARCH_BOUND / target_hz
        for _ in range(3):
            runs.append(band)
            try:
                (freq, _), = bench.ring_runs(band, [(volts, bound, SEARCH_STEPS)], f"search{len(runs)}")
            except MeasureError as err:
                if "ring edges" not in str(err):
                    raise
                bound *= 2
                continue
            log(f"band {band} runs at {freq / 1e9:.4f} GHz at {volts:.4f} V")
            return freq
        raise MeasureError(f"band {band} is too slow to time at {volts:.4f} V")

    band, trials = search_band(frequency_at, target_hz)
    log(f"the search leaves band {band}")

    # Aim a pair of points at the target, then check the crossing
    vctrl = vmid + (target_hz - trials[band]) / GAIN_GUESS
    bound = LOCK_BOUND / target_hz
    for attempt in range(LOCK_RUNS):
        if not CONTROL_RANGE[0] <= vctrl <= CONTROL_RANGE[1]:
            raise MeasureError(f"band {band} reaches {target_hz / 1e9:g} GHz only at {vctrl:.3f} V")
        pair = (vctrl - GAIN_SPAN, vctrl + GAIN_SPAN)
        found = bench.ring_runs(band, [(volts, bound, LOCK_STEPS) for volts in pair], f"pair{attempt}")
        vctrl, gain = crossing(pair, [freq for freq, _ in found], target_hz)
        (frequency, _), = bench.ring_runs(band, [(vctrl, bound, LOCK_STEPS)], f"lock{attempt}")
        miss = (target_hz - frequency) / gain
        log(f"band {band} runs at {frequency / 1e9:.5f} GHz at {vctrl:.4f} V, "
            f"{miss * 1e3:+.2f} mV from the target")
        if abs(miss) < LOCK_TOLERANCE:
            break
        vctrl += miss
    else:
        raise MeasureError(f"the lock search did not come within {LOCK_TOLERANCE * 1e3:g} mV "
                           f"in {LOCK_RUNS} tries")
    log(f"band {band} locks at {vctrl:.4f} V with {gain / 1e9:.4f} GHz/V")
    return {"band": band, "vctrl": vctrl, "gain_hz_per_v": gain, "frequency_hz": frequency,
            "vmid": vmid, "trials": trials, "cpu_s": cpu_seconds() - start}


# Impulse sensitivity

def kick_plan(period, phases=KICK_PHASES, nodes=len(RING_NODES), start=KICK_START,
              spacing=KICK_SPACING):
    """(time, node) of each kick. The nodes take turns, and each node steps through
    the cycle in phases steps."""
    plan = []
    for index in range(phases * nodes):
        step, node = divmod(index, nodes)
        plan.append((start + (index * spacing + step / phases) * period, node))
    return plan


def kick_wave(times, charge, width=KICK_WIDTH):
    """PWL points of triangular current pulses of the given charge, centred on times."""
    points = [(0.0, 0.0)]
    for moment in sorted(times):
        points += [(moment - width, 0.0), (moment, charge / width), (moment + width, 0.0)]
    return points


def pwl_lines(name, plus, minus, points):
    words = [f"{t:.6g} {v:.6g}" for t, v in points]
    lines = [f"{name} {plus} {minus} pwl("]
    lines += ["+ " + " ".join(words[k:k + 8]) for k in range(0, len(words), 8)]
    return lines + ["+ )"]


def edge_times(time, signals, level):
    """Rising and falling crossings of each signal, as one list of arrays."""
    found = []
    for value in signals:
        found.append(waves.crossings(time, value, level, rising=True))
        found.append(waves.crossings(time, value, level, rising=False))
    return found


def kick_shifts(clean, kicked, kicks, period, wait=KICK_WAIT, quiet=QUIET_BEFORE):
    """Edge delay caused by each kick, and the spread of the delay within its window.

    clean and kicked are lists of edge arrays, one array an edge kind, from the
    two runs. A later edge in the kicked run has a positive delay. After each kick the delay is
    averaged over the edges from wait cycles after it to the next kick, and a
    kick's shift is the change of that mean. Before the first kick the runs
    must agree within quiet.
    """
    if len(clean) != len(kicked) or not clean:
        raise MeasureError("the two runs hold different edge kinds")
    kicks = np.asarray(kicks, dtype=float)
    if len(kicks) < 2 or np.any(np.diff(kicks) <= wait * period):
        raise MeasureError("kicks must rise and leave the wait between them")
    times, delays = [], []
    for first, second in zip(clean, kicked):
        first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
        if len(first) != len(second):
            raise MeasureError(f"the kicked run has {len(second)} edges of a kind, the clean run {len(first)}")
        delay = second - first
        if np.any(np.abs(delay) > period / 4):
            raise MeasureError("an edge moved by more than a quarter cycle, so the kicks are not small")
        times.append(first)
        delays.append(delay)
    times = np.concatenate(times)
    delays = np.concatenate(delays)

    before = delays[times < kicks[0] - period / 4]
    if len(before) == 0:
        raise MeasureError("no edge before the first kick")
    if np.max(np.abs(before)) > quiet:
        raise MeasureError(f"the runs differ by {np.max(np.abs(before)) * 1e12:.3f} ps before the first kick")

    ends = np.append(kicks[1:] - period / 8, times.max() + 1)
    means, spreads = [], []
    for kick, end in zip(kicks, ends):
        inside = delays[(times > kick + wait * period) & (times < end)]
        if len(inside) < 2:
            raise MeasureError(f"fewer than two edges after the kick at {kick * 1e9:.3f} ns")
        means.append(float(np.mean(inside)))
        spreads.append(float(np.max(inside) - np.min(inside)))
    shifts = np.diff(np.concatenate(([0.0], means)))
    return shifts, np.array(spreads)


def cycle_phases(reference, times):
    """Phase in cycles of each time after the reference edge before it."""
    reference = np.asarray(reference, dtype=float)
    found = []
    for moment in np.atleast_1d(times):
        index = np.searchsorted(reference, moment, side="right") - 1
        if index < 0 or index + 1 >= len(reference):
            raise MeasureError(f"no reference cycle around {moment * 1e9:.3f} ns")
        found.append((moment - reference[index]) / (reference[index + 1] - reference[index]))
    return np.array(found)


def symmetry_error(phases, isf):
    """Largest rms difference between a node's h and node 0's, moved by a third of a
    cycle either way, as a share of node 0's rms."""
    reference_phases = np.mod(np.asarray(phases[0], dtype=float), 1.0)
    order = np.argsort(reference_phases)
    grid = np.concatenate((reference_phases[order] - 1, reference_phases[order], reference_phases[order] + 1))
    values = np.tile(np.asarray(isf[0], dtype=float)[order], 3)
    scale = math.sqrt(cycle_mean(phases[0], np.square(isf[0])))
    if not scale > 0:
        raise MeasureError("node 0 has no ISF")
    worst = 0.0
    for node_phases, h in zip(phases[1:], isf[1:]):
        misses = []
        for shift in (1 / 3, 2 / 3):
            moved = np.interp(np.mod(np.asarray(node_phases) + shift, 1.0), grid, values)
            misses.append(math.sqrt(cycle_mean(node_phases, np.square(np.asarray(h) - moved))))
        worst = max(worst, min(misses) / scale)
    return worst


def isf_figures(phases, isf):
    """Cycle mean and rms of each node's h, in s/C."""
    dc = [cycle_mean(p, h) for p, h in zip(phases, isf)]
    rms = [math.sqrt(cycle_mean(p, np.square(h))) for p, h in zip(phases, isf)]
    return dc, rms


# Cyclostationary combination

def cycle_weights(phases):
    """Weights of a periodic trapezoid mean over phases in cycles, in any order."""
    phases = np.mod(np.asarray(phases, dtype=float), 1.0)
    if len(phases) < 2:
        raise MeasureError("a cycle mean needs two phases or more")
    order = np.argsort(phases)
    ordered = phases[order]
    if np.any(np.diff(ordered) <= 0):
        raise MeasureError("two points share one phase")
    gaps = np.diff(np.append(ordered, ordered[0] + 1.0))
    weights = np.empty_like(ordered)
    weights[order] = (gaps + np.roll(gaps, 1)) / 2
    return weights


def cycle_mean(phases, values):
    """Periodic trapezoid mean over one cycle, along the first axis of values."""
    weights = cycle_weights(phases)
    values = np.asarray(values, dtype=float)
    if values.shape[0] != len(weights):
        raise MeasureError(f"{values.shape[0]} values for {len(weights)} phases")
    return np.tensordot(weights, values, axes=(0, 0))


def excess_time_psd(phases, isf, white, flicker, offsets):
    """White and flicker parts of the free-running ring's excess-time PSD, s^2/Hz.

    phases[j], isf[j] and white[j] hold, for node j, the bias phases in cycles,
    the time shift per unit charge into the node (s/C) and the one-sided white
    noise current PSD into it (A^2/Hz). flicker lists independent sources, each
    (j, PSD) with PSD of shape (phases, offsets) in A^2/Hz into node j.
    """
    offsets = np.asarray(offsets, dtype=float)
    if len(offsets) == 0 or np.any(offsets <= 0):
        raise MeasureError("offsets must be positive")
    if not len(phases) == len(isf) == len(white):
        raise MeasureError("phases, ISF and white noise must cover the same nodes")
    omega2 = (2 * math.pi * offsets) ** 2
    white_sum = 0.0
    for node_phases, h, current in zip(phases, isf, white):
        h = np.asarray(h, dtype=float)
        current = np.asarray(current, dtype=float)
        if (h.shape != current.shape or not np.all(np.isfinite(h)) or not np.all(np.isfinite(current))
                or np.any(current < 0)):
            raise MeasureError("a node's ISF or white noise is garbled")
        white_sum += cycle_mean(node_phases, h * h * current)
    flicker_sum = np.zeros_like(offsets)
    for node, psd in flicker:
        psd = np.asarray(psd, dtype=float)
        h = np.asarray(isf[node], dtype=float)
        if psd.shape != (len(h), len(offsets)) or np.any(psd < 0) or not np.all(np.isfinite(psd)):
            raise MeasureError(f"a flicker source of node {node} is garbled")
        flicker_sum = flicker_sum + cycle_mean(phases[node], h[:, None] * np.sqrt(psd)) ** 2
    return white_sum / omega2, flicker_sum / omega2


def log_interp(offsets, frequency, psd):
    """PSD at offsets, interpolated on log scales along the last axis."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if offsets.min() < frequency[0] * (1 - 1e-9) or offsets.max() > frequency[-1] * (1 + 1e-9):
        raise MeasureError("the offsets lie outside the noise sweep")
    floor = np.maximum(psd, 1e-300)
    flat = floor.reshape(-1, floor.shape[-1])
    out = [np.exp(np.interp(np.log(offsets), np.log(frequency), np.log(row))) for row in flat]
    return np.array(out).reshape(psd.shape[:-1] + (len(offsets),))


# Device noise

def cell_fets(netlist, cell):
    """(instance, model) of every transistor of a subcircuit in a netlist."""
    found, inside = [], False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == cell
            continue
        if words[0].lower().startswith(".ends"):
            inside = False
            continue
        if inside and words[0].lower().startswith("x"):
            models = [w for w in words[1:] if FET_MODEL.fullmatch(w)]
            if models:
                found.append((words[0].lower(), models[0].lower()))
    if not found:
        raise MeasureError(f"no transistor of {cell} in {netlist}")
    return found


def flicker_vectors(fets, prefix):
    return [f"onoise.m.{prefix}.{instance}.m{model}.1overf" for instance, model in fets]


def noise_table(frequency, total, flicker_columns):
    """Total and flicker PSD (A^2/Hz) from ngspice noise densities (A/rtHz)."""
    frequency = np.asarray(frequency, dtype=float)
    total = np.asarray(total, dtype=float) ** 2
    flicker = np.asarray(flicker_columns, dtype=float) ** 2
    if len(frequency) < 3 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the noise sweep needs three or more rising frequencies")
    if not (np.all(np.isfinite(total)) and np.all(np.isfinite(flicker))) or np.any(total <= 0):
        raise MeasureError("the noise sweep holds a value that is not finite or not positive")
    if flicker.shape[-1] != len(frequency):
        raise MeasureError("a flicker column does not match the sweep")
    return total, flicker


def white_floor(frequency, total, flicker, at=WHITE_HZ):
    """White part at the high offset, the total less every flicker part there."""
    index = int(np.argmin(np.abs(np.log(np.asarray(frequency) / at))))
    white = total[index] - np.sum(flicker[..., index])
    if not white > 0:
        raise MeasureError(f"no white floor left at {frequency[index] / 1e6:.0f} MHz")
    return float(white)


def cell_has_node(netlist, cell, node):
    """True when a subcircuit of the netlist connects an instance to node."""
    inside = False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == cell
            continue
        if words[0].lower().startswith(".ends"):
            inside = False
            continue
        if inside and words[0][0].lower() in "xmrc" and node in (w.lower() for w in words[1:]):
            return True
    return False


def gate_line(offsets, frequency, total, flicker, gain_hz_per_a, transfer_ohm):
    """Thermal and flicker phase PSD of a line read as a gate voltage, rad^2/Hz.

    total and flicker are the gate's noise voltage PSD and its transistors'
    flicker parts (V^2/Hz) over frequency. gain_hz_per_a is the ring's gain per
    ampere into the line's pin and transfer_ohm the DC transfer resistance from
    that pin to the gate.
    """
    total = np.asarray(total, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    if total.shape != flicker.shape or total.shape != np.shape(frequency):
        raise MeasureError("the gate noise columns do not match the sweep")
    if not (np.all(np.isfinite(total)) and np.all(np.isfinite(flicker))) or np.any(total <= 0) or np.any(flicker < 0):
        raise MeasureError("the gate noise holds a value that is not finite or not positive")
    if not transfer_ohm > 0 or not math.isfinite(gain_hz_per_a):
        raise MeasureError("the gate line needs a positive transfer resistance and a finite gain")
    gain = gain_hz_per_a / transfer_ohm
    offsets = np.asarray(offsets, dtype=float)
    whole = log_interp(offsets, frequency, total)
    part = log_interp(offsets, frequency, np.minimum(flicker, total))
    return gain ** 2 * (whole - part) / offsets ** 2, gain ** 2 * part / offsets ** 2


def floor_gate_noise(bench, band, vctrl, offsets, gain_hz_per_a):
    """ifloor line read at the floor mirrors' gate node, thermal and flicker parts."""
    gate = f"xvco.{FLOOR_GATE}"
    holds = [f"vhr{k} {node} 0 {FLOOR_HOLD_VOLTS}" for k, node in enumerate(RING_NODES)]
    body = "\n".join([bench.ring_deck(band), *holds,
                      "vnoisein noisein 0 dc 0 ac 1", "rnoisein noisein 0 1meg",
                      "iinject 0 ifloor dc 0 ac 0"])
    names = (flicker_vectors(cell_fets(bench.netlist, NOISE_CELLS["xvco"]), "xvco")
             + flicker_vectors(cell_fets(bench.netlist, NOISE_CELLS["xbias"]), "xbias"))
    top = offsets[-1] * 1.5
    # KLU gives wrong noise, so this deck keeps the default solver
    bench.run("ring_floor_gate", body, "\n".join([
        f"alter vctrl dc = {vctrl:.6g}",
        f"noise v({gate}) vnoisein dec {FLOOR_PER_DECADE} {offsets[0] / 1.5:.5g} {top:.5g} 1",
        "setplot noise1",
        "wrdata floor_gate_noise.dat onoise_spectrum " + " ".join(names),
        "alter iinject ac = 1", "alter vnoisein ac = 0",
        f"ac dec 1 {FLOOR_DC_HZ:g} {FLOOR_DC_HZ * 10:g}",
        f"wrdata floor_gate_ac.dat vm({gate})"]))
    frequency, columns = bench.read("floor_gate_noise.dat", ["onoise_spectrum"] + names, scale="frequency")
    total, parts = noise_table(frequency, columns[0], columns[1:])
    _, (transfer,) = bench.read("floor_gate_ac.dat", [f"vm({gate})"], scale="frequency")
    thermal, flicker = gate_line(offsets, frequency, total, np.sum(parts, axis=0), gain_hz_per_a, float(transfer[0]))
    log(f"ifloor reaches {FLOOR_GATE} through {float(transfer[0]) / 1e3:.3f} kohm")
    return thermal, flicker


def hold_lines(nodes):
    """DC holds on nodes, each with a 1 ohm transresistance to read its current."""
    lines = []
    for k, node in enumerate(nodes):
        lines += [f"vhold{k} {node} 0 0", f"hsense{k} sense{k} 0 vhold{k} 1", f"rsense{k} sense{k} 0 1g"]
    return lines + ["vnoisein noisein 0 dc 0 ac 1", "rnoisein noisein 0 1meg"]


# Run

def ring_phase_noise(bench, band, vctrl, offsets_hz):
    """Free-running phase noise of the ring and its bias lines at a band and vctrl.

    The pump and filter are left out, since the bench's own source holds vctrl.
    """
    start = cpu_seconds()
    offsets = np.asarray(offsets_hz, dtype=float)
    if len(offsets) == 0 or np.any(offsets <= 0) or np.any(np.diff(offsets) <= 0):
        raise MeasureError("offsets must be positive and rise")

    # Time the ring for the kick plan
    (measured, _), = bench.ring_runs(band, [(vctrl, LOCK_BOUND / TARGET_HZ, LOCK_STEPS)], "period")
    period = 1 / measured
    log(f"band {band} at {vctrl:.4f} V runs at {measured / 1e9:.5f} GHz")

    # Kick every node and compare with a clean run
    plan = kick_plan(period)
    stop = plan[-1][0] + (KICK_SPACING + 1) * period
    step = period / ISF_STEPS
    vectors = [f"v({name})" for name in EDGE_SIGNALS + BIAS_NODES]
    edges = {}
    for run, charge in (("isf_clean", 0.0), ("isf_kicked", KICK_CHARGE)):
        lines = [bench.ring_deck(band)]
        for node, name in enumerate(RING_NODES):
            times = [moment for moment, target in plan if target == node]
            lines += pwl_lines(f"ikick{node}", "0", name, kick_wave(times, charge))
        bench.run(run, "\n".join(lines), "\n".join([
            f"alter vctrl dc = {vctrl:.6g}",
            f"tran {step:.5g} {stop:.5g} 0 {step:.5g}",
            f"wrdata {run}.dat " + " ".join(vectors)]))
        time, signals = bench.read(f"{run}.dat", vectors)
        edges[run] = edge_times(time, signals[:len(EDGE_SIGNALS)], bench.level)
        if charge == 0.0:
            clean_time = time
            clean = dict(zip(EDGE_SIGNALS + BIAS_NODES, signals))
    shifts, spreads = kick_shifts(edges["isf_clean"], edges["isf_kicked"],
                                  [moment for moment, _ in plan], period)
    reference = edges["isf_clean"][0]
    phases, isf = [], []
    for node in range(len(RING_NODES)):
        chosen = [k for k, (_, target) in enumerate(plan) if target == node]
        phases.append(cycle_phases(reference, [plan[k][0] for k in chosen]))
        isf.append(shifts[chosen] / KICK_CHARGE)
    log(f"{len(plan)} kicks, largest window spread {spreads.max() * 1e12:.3f} ps "
        f"against a largest shift of {np.abs(shifts).max() * 1e12:.3f} ps")

    # Hold the nodes at each kick's bias point and sense the noise into them
    held = RING_NODES + BIAS_NODES
    fets = cell_fets(bench.netlist, NOISE_CELLS["xvco"])
    ring_vectors = flicker_vectors(fets, "xvco")
    bias_vectors = ring_vectors + flicker_vectors(cell_fets(bench.netlist, NOISE_CELLS["xbias"]), "xbias")
    sweep = (f"dec {NOISE_PER_DECADE} {offsets[0] / 1.5:.5g} {max(offsets[-1] * 1.5, WHITE_HZ * 1.5):.5g} 1")
    runs = [(moment, node, ring_vectors) for moment, node in plan]
    runs += [(plan[0][0], len(RING_NODES) + k, bias_vectors) for k in range(len(BIAS_NODES))]
    control = []
    for index, (moment, output, names) in enumerate(runs):
        for k, name in enumerate(held):
            control.append(f"alter vhold{k} dc = {np.interp(moment, clean_time, clean[name]):.6g}")
        control += [f"noise v(sense{output}) vnoisein {sweep}",
                    f"setplot noise{2 * index + 1}",
                    f"wrdata noise_{index}.dat onoise_spectrum " + " ".join(names)]
    body = "\n".join([bench.ring_deck(band), *hold_lines(held)])
    # KLU gives wrong noise, so this deck keeps the default solver
    bench.run("ring_noise", body, f"alter vctrl dc = {vctrl:.6g}\n" + "\n".join(control))

    frequency = None
    white = [[] for _ in RING_NODES]
    device_flicker = {}
    bias = []
    for index, (moment, output, names) in enumerate(runs):
        sweep_hz, columns = bench.read(f"noise_{index}.dat", ["onoise_spectrum"] + names, scale="frequency")
        if frequency is None:
            frequency = sweep_hz
        elif len(sweep_hz) != len(frequency) or np.any(sweep_hz != frequency):
            raise MeasureError("the noise sweeps differ")
        total, parts = noise_table(sweep_hz, columns[0], columns[1:])
        floor = white_floor(sweep_hz, total, parts)
        if output < len(RING_NODES):
            white[output].append(floor)
            for name, part in zip(names, parts):
                device_flicker.setdefault((output, name), []).append(part)
        else:
            bias.append((floor, np.sum(parts, axis=0)))

    # Combine the ring's own devices through the ISF
    flicker = [(node, log_interp(offsets, frequency, np.array(rows)))
               for (node, _), rows in sorted(device_flicker.items())]
    white = [np.array(rows) for rows in white]
    rises = reference[reference > plan[0][0]]
    f0 = (len(rises) - 1) / (rises[-1] - rises[0])
    scale = (2 * math.pi * f0) ** 2
    node_parts = {}
    for node, name in enumerate(RING_NODES):
        own = [(0, psd) for target, psd in flicker if target == node]
        node_thermal, node_flicker = excess_time_psd(
            [phases[node]], [isf[node]], [white[node]], own, offsets)
        node_parts[name.split(".")[-1]] = (scale * node_thermal, scale * node_flicker)

    # Bias lines by their frequency gain
    gains = bias_gains(bench, band, vctrl)
    for name, (floor, parts) in zip(BIAS_NODES, bias):
        flicker_bias = log_interp(offsets, frequency, parts)
        node_parts[name.split(".")[-1]] = (gains[name] ** 2 * floor / offsets ** 2,
                                           gains[name] ** 2 * flicker_bias / offsets ** 2)
    if cell_has_node(bench.netlist, NOISE_CELLS["xvco"], FLOOR_GATE):
        node_parts["ifloor"] = floor_gate_noise(bench, band, vctrl, offsets, gains["ifloor"])
    thermal = sum(part[0] for part in node_parts.values())
    flicker_phi = sum(part[1] for part in node_parts.values())
    s_phi = thermal + flicker_phi

    # Figures
    dc, rms = isf_figures(phases, isf)
    figures = {"ring_f0_ghz": f0 / 1e9,
               "isf_rms_ps_per_fc": float(np.mean(rms)) * 1e-3,
               "isf_dc_ps_per_fc": float(np.mean(dc)) * 1e-3,
               "isf_window_spread_ps": float(spreads.max()) * 1e12,
               "isf_symmetry_pct": 100 * symmetry_error(phases, isf)}
    at_1mhz = lambda psd: dbc(float(log_interp([1e6], offsets, psd)[0]))  # noqa: E731
    if offsets[0] <= 1e6 <= offsets[-1]:
        figures["ring_pn_1mhz_dbc"] = at_1mhz(s_phi)
        figures["ring_thermal_1mhz_dbc"] = at_1mhz(thermal)
        figures["ring_flicker_1mhz_dbc"] = at_1mhz(flicker_phi)
        for name, (part_thermal, part_flicker) in node_parts.items():
            figures[f"ring_{name}_thermal_1mhz_dbc"] = at_1mhz(part_thermal)
            figures[f"ring_{name}_flicker_1mhz_dbc"] = at_1mhz(part_flicker)
    for name, gain in gains.items():
        figures[f"gain_{name.split('.')[-1]}_mhz_per_ua"] = gain * 1e-12
    return {"offsets_hz": offsets, "s_phi": s_phi, "thermal": thermal, "flicker": flicker_phi,
            "parts": node_parts, "phases": phases, "isf": isf, "frequency_hz": f0,
            "figures": figures, "cpu_s": cpu_seconds() - start}


def bias_gains(bench, band, vctrl):
    """Ring frequency per ampere pushed into each bias line, from runs either side."""
    lines = [bench.ring_deck(band)] + [f"ibias{k} 0 {node} dc 0" for k, node in enumerate(BIAS_NODES)]
    bound = 1.1 / TARGET_HZ
    control, runs = [], []
    for k, node in enumerate(BIAS_NODES):
        for sign in (-1, 1):
            name = f"bias_{k}_{'up' if sign > 0 else 'down'}"
            stop = blocks.RING_SETTLE + (3 * blocks.RING_GROUP + 1.3) * bound
            step = bound / BIAS_STEPS
            control += ["reset", f"alter vctrl dc = {vctrl:.6g}",
                        *[f"alter ibias{m} dc = {sign * BIAS_STEP[node] if m == k else 0:.6g}"
                          for m in range(len(BIAS_NODES))],
                        f"tran {step:.5g} {stop:.5g} 0 {step:.5g}",
                        f"wrdata {name}.dat v(ck)", "destroy all"]
            runs.append((node, sign, name))
    bench.run("ring_bias", "\n".join(lines), "\n".join(control))
    found = {}
    for node, sign, name in runs:
        time, (ck,) = bench.read(f"{name}.dat", ["v(ck)"])
        found[(node, sign)] = blocks.ring_frequency(time, ck, bench.level)
    gains = {}
    for node in BIAS_NODES:
        gains[node] = (found[(node, 1)] - found[(node, -1)]) / (2 * BIAS_STEP[node])
        log(f"{node} moves the ring by {gains[node] * 1e-12:+.4f} MHz/uA")
    return gains
