"""Block measurements for the loop model"""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from benchlib import MeasureError, spice, wrdata  # noqa: E402
from benchlib.waves import crossings, first_after, integral, last_before, one_pulse, overlap, pulses  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FREF = 50e6
REF_PERIOD = 1 / FREF

# Ring runs. The ring's pfet bias and floor nodes leave the operating point
# with a time constant of about 1.5 ns once the ring runs, which is still 1% of
# frequency after 3 ns in the fast bands. Each run therefore waits RING_SETTLE
# and extrapolates the settling from three groups of two cycles.
RING_SETTLE = 2e-9
RING_GROUP = 2
RING_STEPS = 55
RING_CHAIN_STEPS = 80
RING_LEAST_STEPS = 45
RING_SLOWEST = 4.5e-9
RING_FIRST_GUESS = 1.9e-9

# Detector runs
PFD_FIRST_EDGE = 5e-9
PFD_LEAD = 2e-9
PFD_MAX_STEP = 100e-12
# (before, after, step) around every edge, fine over the pulses and coarser over the recovery
PFD_EDGE_GRID = [(50e-12, 600e-12, 5e-12), (0.0, 2.5e-9, 20e-12)]

# Divider runs
DIV_STEPS = 30
DIV_PERIODS = 2
DIV_LOW_CYCLES = 4
STROBE_TOLERANCE = 0.25


def log(text):
    print(f"blocks: {text}", file=sys.stderr, flush=True)


# Measurements

def ring_frequency(time, ck, level, settle=RING_SETTLE, group=RING_GROUP):
    """Settled ring frequency from three groups of `group` cycles after `settle`.

    The group frequencies approach the settled value geometrically, so the
    limit is taken by Aitken's extrapolation. Where the groups do not follow a
    settling sequence (already settled, or noise), the last group stands.
    """
    time = np.asarray(time)
    edges = crossings(time, np.asarray(ck), level)
    edges = edges[edges >= settle]
    if len(edges) < 3 * group + 1:
        raise MeasureError(f"only {len(edges)} ring edges after {settle * 1e9:g} ns, "
                           f"{3 * group + 1} needed")
    groups = [group / (edges[(k + 1) * group] - edges[k * group]) for k in range(3)]
    if time[-1] - edges[-1] > 3 / groups[2]:
        raise MeasureError(f"the ring stopped after {edges[-1] * 1e9:.3f} ns")
    first, second = groups[1] - groups[0], groups[2] - groups[1]
    if first == 0 or not 0 < second / first < 0.8:
        return groups[2]
    return groups[2] - second * second / (second - first)


def check_bands(table, voltages):
    """Refuse a band table whose frequency does not rise with vctrl and fall with the code."""
    for band, found in table.items():
        if np.any(np.diff(found) <= 0):
            raise MeasureError(f"band {band} does not speed up with vctrl: "
                               + ", ".join(f"{f / 1e9:.3f}" for f in found) + " GHz")
        if band + 1 in table:
            for volts, fast, slow in zip(voltages, found, table[band + 1]):
                if slow >= fast:
                    raise MeasureError(f"band {band + 1} runs at {slow / 1e9:.3f} GHz at {volts:g} V, "
                                       f"not slower than band {band} at {fast / 1e9:.3f} GHz")


def dead_zone(errors, widths, zero=2e-12):
    """Phase error lost around zero, from the grid points nearest zero on either side.

    Points within `zero` of zero error are left out. A detector without a dead
    zone moves its net width by at least the change of phase error, so the
    figure is floored at zero.
    """
    errors = np.asarray(errors, dtype=float)
    widths = np.asarray(widths, dtype=float)
    below = errors[errors < -zero]
    above = errors[errors > zero]
    if len(below) == 0 or len(above) == 0:
        raise MeasureError("the phase grid must hold errors on both sides of zero")
    low, high = below.max(), above.min()
    step = np.interp(high, errors, widths) - np.interp(low, errors, widths)
    return max(0.0, (high - low) / 2 - step / 2)


def divider_figures(time, ck, ck2, fb, early, late, level, start, periods):
    """Ring cycles, strobe placement and delay over the first whole fb periods after start.

    Ring cycles are counted as rising ck edges between successive rising fb edges.
    The delay runs from the ck edge that launched the ck2 edge before fb to fb.
    Early must rise one ck2 cycle before each fb edge and late one after it, within
    STROBE_TOLERANCE of that cycle, and each exactly once in a period.
    """
    ck_edges = crossings(time, ck, level)
    ck2_edges = crossings(time, ck2, level)
    fb_edges = crossings(time, fb, level)
    early_edges = crossings(time, early, level)
    late_edges = crossings(time, late, level)
    fb_edges = fb_edges[fb_edges > start]
    if len(fb_edges) < periods + 1:
        raise MeasureError(f"only {len(fb_edges)} fb edges after {start * 1e9:.2f} ns, "
                           f"{periods + 1} needed")
    fb_edges = fb_edges[:periods + 1]
    cycles = []
    delays = []
    strobes = 1
    for first, second in zip(fb_edges[:-1], fb_edges[1:]):
        cycles.append(int(np.count_nonzero((ck_edges > first) & (ck_edges <= second))))
    for edge in fb_edges:
        launch2 = last_before(ck2_edges, edge)
        launch = last_before(ck_edges, launch2)
        delays.append(edge - launch)
        ck2_period = launch2 - last_before(ck2_edges, launch2)
        before = early_edges[early_edges < edge]
        after = late_edges[late_edges > edge]
        tolerance = STROBE_TOLERANCE * ck2_period
        if (len(before) == 0 or len(after) == 0 or abs(edge - before[-1] - ck2_period) > tolerance
                or abs(after[0] - edge - ck2_period) > tolerance):
            strobes = 0
    for first, second in zip(fb_edges[:-1], fb_edges[1:]):
        for edges in (early_edges, late_edges):
            if np.count_nonzero((edges > first) & (edges <= second)) != 1:
                strobes = 0
    return {"cycles": cycles, "strobes": strobes, "delay": float(np.mean(delays))}


def filter_fit(frequency, admittance):
    """R, C1 and C2 of C2 in parallel with R in series with C1, from its admittance."""
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if len(frequency) < 3 or np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(admittance)):
        raise MeasureError("the filter sweep needs three or more rising, finite points")
    omega = 2 * math.pi * frequency
    with np.errstate(divide="ignore", invalid="ignore"):
        c2 = admittance[-1].imag / omega[-1]
        for _ in range(50):
            series = 1 / (admittance - 1j * omega * c2)
            resistance = float(np.median(series.real))
            c1 = float(-1 / (omega[0] * series[0].imag))
            branch = 1 / (resistance + 1 / (1j * omega[-1] * c1))
            c2 = float((admittance[-1] - branch).imag / omega[-1])
        model = 1j * omega * c2 + 1 / (resistance + 1 / (1j * omega * c1))
        misfit = float(np.max(np.abs(model - admittance) / np.abs(admittance)))
    if not (resistance > 0 and c1 > 0 and c2 > 0) or not misfit <= 0.02:
        raise MeasureError(f"the filter does not fit R, C1 and C2 (misfit {misfit:.3g})")
    return resistance, c1, c2


def preset_fit(vctrl, current, span=0.05):
    """vmid and the path resistance from the preset current against vctrl.

    current is the current into vctrl, so it falls through zero at vmid, and the
    resistance is minus the inverse slope of a line fitted over vmid +- span.
    """
    vctrl = np.asarray(vctrl, dtype=float)
    current = np.asarray(current, dtype=float)
    if len(vctrl) < 5 or np.any(np.diff(vctrl) <= 0) or not np.all(np.isfinite(current)):
        raise MeasureError("the preset sweep needs five or more rising, finite points")
    turns = np.nonzero((current[:-1] > 0) & (current[1:] <= 0))[0]
    if len(turns) != 1:
        raise MeasureError(f"the preset current falls through zero {len(turns)} times, not once")
    k = turns[0]
    vmid = vctrl[k] + current[k] * (vctrl[k + 1] - vctrl[k]) / (current[k] - current[k + 1])
    near = np.abs(vctrl - vmid) <= span
    if np.count_nonzero(near) < 3:
        raise MeasureError("too few preset points near vmid")
    slope = np.polyfit(vctrl[near], current[near], 1)[0]
    if slope >= 0:
        raise MeasureError("the preset current does not fall with vctrl")
    return float(vmid), float(-1 / slope)


# Ring step response

RESPONSE_STEP_V = 0.01
RESPONSE_PAIRS = 4
RESPONSE_EDGE = 10e-12
RESPONSE_STEPS = 120
RESPONSE_LEAST_STEPS = 50
RESPONSE_LEAST_CYCLES = 6
RESPONSE_PILOT_STEP = 10e-12
RESPONSE_PILOT_STOP = 7e-9
# The ring's bias lines settle from the operating point with about 1.5 ns, so
# the first step waits 15 ns
RESPONSE_START = 15e-9
RESPONSE_SETTLE = 2e-9
RESPONSE_WINDOW = 3e-9
RESPONSE_LEAST_SCATTERS = 10
RESPONSE_LEAST_CHANGE = 2e-4
RESPONSE_AGREEMENT = 0.03


def cycle_frequencies(edges):
    """Midpoint and frequency of each cycle between successive rising edges."""
    edges = np.asarray(edges, dtype=float)
    return (edges[1:] + edges[:-1]) / 2, 1 / np.diff(edges)


def response_fit(times, frequencies, phase, steps, settle, stop):
    """Least-squares fit of the phase around alternate steps of equal size.

    The phase is a cubic in u = t - steps[0] plus, once step k has settled,
    (-1)^k change (t - step) + offset_k. The cubic takes up the slow drift of
    frequency that the ring's start leaves behind, because the levels alternate.
    """
    half = 1 / (2 * frequencies)
    begin, end = times - half, times + half
    bounds = [-math.inf, *steps, math.inf]
    windows = []
    for k in range(len(steps) + 1):
        chosen = (begin >= bounds[k] + (settle if k else 0.0)) & (end <= min(bounds[k + 1], stop))
        if np.count_nonzero(chosen) < RESPONSE_LEAST_CYCLES:
            where = f"after step {k}" if k else "before the first step"
            raise MeasureError(f"only {np.count_nonzero(chosen)} settled cycles {where}, "
                               f"{RESPONSE_LEAST_CYCLES} needed")
        windows.append(chosen)
    used = np.any(windows, axis=0)

    # Fit in ns, so the columns are of like size
    u = (times[used] - steps[0]) * 1e9
    settled = [np.any(windows[k + 1:], axis=0)[used].astype(float) for k in range(len(steps))]
    sign = [(-1) ** k for k in range(len(steps))]
    level = sum(s * g for s, g in zip(sign, settled))
    ramp = sum(s * g * (u - (step - steps[0]) * 1e9) for s, g, step in zip(sign, settled, steps))
    columns = np.column_stack([np.ones_like(u), u, u ** 2 / 2, u ** 3 / 6, ramp, *settled])
    solution, _, rank, _ = np.linalg.lstsq(columns, phase[used], rcond=None)
    if rank < columns.shape[1]:
        raise MeasureError("the step response's phase cannot be fitted")
    f0, drift, bend, change = solution[1:5]
    residual = phase[used] - columns @ solution
    spread = residual @ residual / max(1, len(u) - columns.shape[1])
    covariance = spread * np.linalg.inv(columns.T @ columns)

    # Compare each cycle with the fitted frequency
    fitted = (f0 + drift * u + bend * u * u / 2 + change * level) * 1e9
    scatter = float(np.std(frequencies[used] - fitted))
    change *= 1e9
    f0 *= 1e9
    if abs(change) < max(RESPONSE_LEAST_SCATTERS * scatter, RESPONSE_LEAST_CHANGE * f0):
        raise MeasureError(f"the frequency moves by {change / 1e6:.4g} MHz at the steps, too little "
                           f"against {f0 / 1e9:.4f} GHz and a scatter of {scatter / 1e6:.3g} MHz a cycle")
    lags = [-solution[5 + k] / (s * change) for k, s in enumerate(sign)]
    errors = [math.sqrt(covariance[5 + k, 5 + k]) / abs(change) for k in range(len(steps))]
    return {"lags": lags, "errors": errors, "before": f0, "change": change, "drift": drift * 1e18,
            "scatter": scatter}


def response_lags(times, frequencies, steps, settle, stop=None):
    """Lags of the ring's frequency behind steps of vctrl that alternate up and
    down, in either order, with their mean and the frequencies either side.

    times and frequencies are each cycle's midpoint and mean frequency, and
    steps the step times. A lag is the phase lost against an instant step,
    divided by the change of frequency, which is the integral of
    1 - (f - f0) / (f1 - f0) from the step on. The fit is made again with twice
    the settling time, and both must agree.
    """
    times = np.asarray(times, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    steps = [float(step) for step in steps]
    if times.ndim != 1 or times.shape != frequencies.shape:
        raise MeasureError("the step response needs one frequency for each time")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(frequencies))):
        raise MeasureError("the step response holds a value that is not finite")
    if np.any(np.diff(times) <= 0):
        raise MeasureError("the step response's times must rise")
    if np.any(frequencies <= 0):
        raise MeasureError("the step response holds a frequency that is not positive")
    if len(steps) < 2 or len(steps) % 2 or np.any(np.diff(steps) <= 0):
        raise MeasureError("the step response needs pairs of step times in order")
    if not settle > 0:
        raise MeasureError("the settling time must be positive")
    stop = math.inf if stop is None else stop

    # Integrate the frequency into phase, in cycles
    phase = np.concatenate(([0.0], np.cumsum((frequencies[1:] + frequencies[:-1]) / 2 * np.diff(times))))

    # Fit, and fit again from later cycles to show that the steps have settled
    fit = response_fit(times, frequencies, phase, steps, settle, stop)
    later = response_fit(times, frequencies, phase, steps, 2 * settle, stop)
    if (fit["change"] > 0) != (later["change"] > 0):
        raise MeasureError("the two fits of the step response disagree on its direction")
    lag, again = float(np.mean(fit["lags"])), float(np.mean(later["lags"]))
    if abs(again - lag) > RESPONSE_AGREEMENT * max(abs(lag), 0.1 / fit["before"]):
        raise MeasureError(f"the steps have not settled {settle * 1e9:.3g} ns after them: their lag is "
                           f"{lag * 1e12:.1f} ps, and {again * 1e12:.1f} ps from later cycles")

    # Name the steps by their direction
    up = 0 if fit["change"] > 0 else 1
    result = {"lag_up_s": float(np.mean(fit["lags"][up::2])), "lag_down_s": float(np.mean(fit["lags"][1 - up::2]))}
    low, high = fit["before"], fit["before"] + fit["change"]
    if up:
        low, high = high, low
    result.update(lag_s=lag, lags_s=[float(value) for value in fit["lags"]],
                  lag_error_s=math.hypot(*fit["errors"]) / len(steps),
                  f_low_hz=float(low), f_high_hz=float(high),
                  drift_hz_per_s=float(fit["drift"]), scatter_hz=fit["scatter"])
    return result


# Parameter file

def parameters(corner, vdd, temp, ring=None, ring_voltages=None, pump=None, pump_voltages=None,
               detector=None, dividers=None, lpf=None, ring_lag=None, gain=None):
    """Loop parameters in the file's order, from the results of the measurements given.

    gain is {"vctrl": [...], "slope": [...], "static": [...]}, the detector's
    charge slope about the locked static phase at each voltage (locked_gain).
    """
    params = {"corner": corner, "vdd_v": vdd, "temp_c": temp}
    if lpf is not None:
        params.update(filter_r_ohm=lpf[0], filter_c1_f=lpf[1], filter_c2_f=lpf[2])
    if ring is not None:
        params["ring_vctrl_v"] = list(ring_voltages)
        for band in sorted(ring):
            params[f"ring_band_{band}_hz"] = list(ring[band])
        if ring_lag is None:
            raise MeasureError("the ring needs its lag from vctrl to frequency")
        if not 0 <= ring_lag < 100e-9:
            raise MeasureError(f"a ring lag of {ring_lag * 1e9:.3f} ns is outside 0 to 100 ns")
        params["ring_lag_s"] = ring_lag
    if pump is not None:
        params["pump_vctrl_v"] = list(pump_voltages)
        params["pump_up_a"] = list(pump["up"])
        params["pump_dn_a"] = list(pump["dn"])
        params["pump_idle_a"] = list(pump["idle"])
    if detector is not None:
        if detector["cycle_volts"]:
            if pump is None or list(detector["cycle_volts"]) != list(pump_voltages):
                raise MeasureError("the locked cycles must be measured at the pump voltages")
            params["pump_cycle_charge_c"] = list(detector["cycle_charge"])
        params["pfd_phase_s"] = list(detector["phase"])
        params["pfd_charge_c"] = list(detector["charge"])
        params["pfd_reset_pulse_s"] = detector["reset"]
        if "dead_zone" in detector:
            params["pfd_dead_zone_s"] = detector["dead_zone"]
        if "limited_pulse" in detector:
            params["pfd_limited_pulse_s"] = detector["limited_pulse"]
            params["pfd_missing_edge_charge_c"] = detector["missing_charge"]
    if gain is not None:
        order = np.argsort(gain["vctrl"])
        volts = [float(gain["vctrl"][k]) for k in order]
        if len(volts) < 1 or np.any(np.diff(volts) <= 0):
            raise MeasureError("the detector gain needs distinct voltages")
        params["pfd_gain_vctrl_v"] = volts
        params["pfd_gain_slope_a"] = [float(gain["slope"][k]) for k in order]
        params["pfd_gain_static_s"] = [float(gain["static"][k]) for k in order]
    if dividers is not None:
        params["div_delay_s"] = float(np.mean([found["delay"] for found in dividers.values()]))
        for code in sorted(dividers):
            params[f"div_cycles_r{code}"] = dividers[code]["cycles"]
            params[f"div_strobes_r{code}"] = dividers[code]["strobes"]
    if pump is not None:
        params["vmid_v"] = pump["vmid"]
        params["preset_r_ohm"] = pump["preset_r"]
    return params


class Blocks:
    """Runs the block decks through the sign-off header and netlist, one ngspice at a time."""

    def __init__(self, folder=None, header=None, netlist=None, vdd=None):
        self.folder = Path(folder or os.environ["SIGNOFF_DIR"])
        self.header = Path(header or os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(netlist or os.environ["SIGNOFF_NETLIST"])
        self.vdd = float(vdd if vdd is not None else os.environ["SIGNOFF_VDD"])
        self.level = self.vdd / 2
        self.cpu = {}

    def run(self, name, body, control):
        deck = "\n".join([
            f"* {name}",
            f".include {self.header}",
            f".include {self.netlist}",
            body,
            ".options method=trap",
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            "option numdgt=10",
            control,
            ".endc",
            ".end",
            ""])
        text, spent = spice.run_counted(self.cpu, self.folder, name, deck)
        log(f"{name} took {spent:.1f} s of CPU")
        return text

    def read(self, name, vectors, scale="time"):
        """Scale and vectors of a wrdata table that this bench wrote."""
        return wrdata.columns(self.folder / name, vectors, scale)

    def supplies(self):
        return f"vdd vdd 0 {self.vdd}\nvss vss 0 0"

    def tie(self, bit):
        return "vdd" if bit else "vss"

    # Ring in one band, with the real bias, div2, outbuf and the wire loads of the top
    def ring_deck(self, band):
        return "\n".join([
            self.supplies(),
            "ven en vdd 0",
            "voe oe vdd 0",
            "vctrl vctrl 0 0.9",
            *[f"vb{k} b{k} {self.tie(band >> k & 1)} 0" for k in range(4)],
            "xbias en iref ifloor vmid vdd vss cgmbias",
            "xcpbias en iref biasp biasn vdd vss cpbias",
            "xvco vctrl ifloor b0 b1 b2 b3 ck vdd vss vco",
            "xdiv2 ck en ck2 vdd vss div2",
            "xbuf ck en oe outp outn vdd vss outbuf",
            "* divn clock input and the serializer",
            "cl_ck2 ck2 vss 7f",
            "cl_outp outp vss 100f",
            "cl_outn outn vss 100f",
            "* wire loads of the top",
            "cw_ck ck vss 10f", "cw_ck2 ck2 vss 5f", "cw_ifloor ifloor vss 8f",
            "cw_iref iref vss 8f", "cw_vmid vmid vss 8f",
            "cw_biasp biasp vss 5f", "cw_biasn biasn vss 5f",
            "* hold one ring node low for the operating point, so the ring starts at once",
            ".ic v(xvco.r0)=0",
        ])

    def ring_runs(self, band, points, tag):
        """Frequencies and steps a cycle of one band at (vctrl, bounding period, steps a
        bound) points, in one deck."""
        control = []
        for index, (volts, bound, steps) in enumerate(points):
            step = bound / steps
            stop = RING_SETTLE + (3 * RING_GROUP + 1.3) * bound
            control += ["reset",
                        f"alter vctrl dc = {volts:.6g}",
                        f"tran {step:.5g} {stop:.5g} 0 {step:.5g}",
                        f"wrdata ring_{tag}_{index}.dat v(ck)",
                        "destroy all"]
        self.run(f"ring_{tag}", self.ring_deck(band), "\n".join(control))
        found = []
        for index, (volts, bound, steps) in enumerate(points):
            time, (ck,) = self.read(f"ring_{tag}_{index}.dat", ["v(ck)"])
            freq = ring_frequency(time, ck, self.level)
            found.append((freq, steps / (bound * freq)))
        return found

    def ring(self, bands, voltages):
        """Ring frequency at each band and vctrl, as {band: [Hz at each voltage]}.

        Bands run from the slowest, so that each point's step comes from a period
        that bounds its own, the next slower band's at the same voltage. A band
        with no slower neighbour chains up its voltages from a first guess. A
        point whose step turned out coarser than RING_LEAST_STEPS a cycle is run
        again from its own period.
        """
        voltages = [float(v) for v in voltages]
        if sorted(voltages) != voltages or len(set(voltages)) != len(voltages):
            raise MeasureError("ring voltages must rise")
        result = {}
        for band in sorted(set(bands), reverse=True):
            if not 0 <= band <= 15:
                raise MeasureError(f"no band {band}")
            log(f"ring band {band} at {len(voltages)} control voltages")
            if band + 1 in result:
                points = [(volts, 1 / freq, RING_STEPS) for volts, freq in zip(voltages, result[band + 1])]
                found = self.ring_runs(band, points, str(band))
            else:
                found = []
                point = (voltages[0], RING_SLOWEST, RING_SLOWEST / RING_FIRST_GUESS * RING_STEPS)
                for k, volts in enumerate(voltages):
                    found += self.ring_runs(band, [(volts,) + point[1:]], f"{band}_chain{k}")
                    point = (None, 1 / found[-1][0], RING_CHAIN_STEPS)
            again = [k for k, (freq, steps) in enumerate(found) if steps < RING_LEAST_STEPS]
            if again:
                redo = [(voltages[k], 1.05 / found[k][0], RING_STEPS) for k in again]
                for k, item in zip(again, self.ring_runs(band, redo, f"{band}_again")):
                    found[k] = item
            result[band] = [freq for freq, steps in found]
        check_bands(result, voltages)
        return result

    def ring_response(self, band, volts, step_v=RESPONSE_STEP_V):
        """Lag of the ring's frequency behind a small step of vctrl, up and back down.

        A pilot run sizes the time step. vctrl is then held at volts while the
        ring and its bias settle, and stepped by step_v and back RESPONSE_PAIRS
        times, so that the steps fall at phases of the ring spread evenly over
        one cycle. A negative step_v steps down first. The result holds
        lag_s (the mean over every step), lag_up_s, lag_down_s, lags_s (each
        step's), lag_error_s, f_low_hz, f_high_hz, gain_hz_per_v,
        drift_hz_per_s, scatter_hz, steps_per_cycle and cpu_s, with band, volts
        and step_v.
        """
        if not 0 <= band <= 15:
            raise MeasureError(f"no band {band}")
        if not 0 < abs(step_v) <= 0.05 or not 0 < min(volts, volts + step_v) < max(volts, volts + step_v) < self.vdd:
            raise MeasureError(f"a step of {step_v * 1e3:g} mV from {volts:g} V does not fit the control range")
        cpu_before = sum(self.cpu.values())
        held = "vctrl vctrl 0 0.9"
        deck = self.ring_deck(band)
        if deck.count(held) != 1:
            raise MeasureError("the ring deck does not hold vctrl at one source line")
        tag = f"response_{band}_{round(volts * 1e4)}"

        # Size the time step from a pilot run
        pilot = [f"alter vctrl dc = {volts:.6g}",
                 f"tran {RESPONSE_PILOT_STEP:.5g} {RESPONSE_PILOT_STOP:.5g} 0 {RESPONSE_PILOT_STEP:.5g}",
                 f"wrdata {tag}_pilot.dat v(ck)"]
        self.run(f"{tag}_pilot", deck, "\n".join(pilot))
        time, (ck,) = self.read(f"{tag}_pilot.dat", ["v(ck)"])
        edges = crossings(time, ck, self.level)
        edges = edges[edges >= RESPONSE_PILOT_STOP / 4]
        if len(edges) < 2:
            raise MeasureError(f"the ring ran {len(edges)} cycles in its pilot run at band {band} and {volts:g} V")
        guess = (len(edges) - 1) / (edges[-1] - edges[0])
        tstep = 1 / (guess * RESPONSE_STEPS)

        # Hold each level for twice the settling time and a window of settled cycles,
        # and 1/(2 RESPONSE_PAIRS) of a cycle more, so that the steps meet the ring at spread phases
        period = 1 / guess
        settle = max(RESPONSE_SETTLE, 3 * period)
        hold = (math.ceil((2 * settle + max(RESPONSE_WINDOW, (RESPONSE_LEAST_CYCLES + 2) * period)) / period)
                + 1 / (2 * RESPONSE_PAIRS)) * period
        steps = [RESPONSE_START + k * hold for k in range(1, 2 * RESPONSE_PAIRS + 1)]
        stop = steps[-1] + hold
        points = [(0, volts)]
        for k, moment in enumerate(steps):
            points += [(moment, points[-1][1]), (moment + RESPONSE_EDGE, volts + step_v * (1 - k % 2))]
        wave = " ".join(f"{t:.9g} {v:.6g}" for t, v in points)
        control = [f"tran {tstep:.5g} {stop:.5g} 0 {tstep:.5g}", f"wrdata {tag}.dat v(ck)"]
        log(f"ring response at band {band}, {volts:g} V and {step_v * 1e3:g} mV, "
            f"{guess / 1e9:.3f} GHz in the pilot run")
        self.run(tag, deck.replace(held, f"vctrl vctrl 0 pwl({wave})"), "\n".join(control))

        # Time every cycle from the settled start
        time, (ck,) = self.read(f"{tag}.dat", ["v(ck)"])
        edges = crossings(time, ck, self.level)
        edges = edges[edges >= RESPONSE_START]
        if len(edges) < 2 or time[-1] - edges[-1] > 3 * period:
            raise MeasureError(f"the ring stopped in its step run at band {band} and {volts:g} V")
        midpoints, frequencies = cycle_frequencies(edges)
        # An instant response to a ramp of vctrl is the same step from the ramp's middle on
        result = response_lags(midpoints, frequencies, [moment + RESPONSE_EDGE / 2 for moment in steps], settle,
                               stop=stop)
        steps_per_cycle = 1 / (tstep * max(frequencies))
        if steps_per_cycle < RESPONSE_LEAST_STEPS:
            raise MeasureError(f"the step run took {steps_per_cycle:.1f} steps a cycle, "
                               f"{RESPONSE_LEAST_STEPS} needed")
        result.update(band=band, volts=volts, step_v=step_v, steps_per_cycle=steps_per_cycle,
                      gain_hz_per_v=(result["f_high_hz"] - result["f_low_hz"]) / abs(step_v),
                      cpu_s=sum(self.cpu.values()) - cpu_before)
        log(f"band {band} at {volts:g} V: {result['f_low_hz'] / 1e9:.5f} to {result['f_high_hz'] / 1e9:.5f} GHz, "
            f"lag {result['lag_up_s'] * 1e12:.1f} ps up and {result['lag_down_s'] * 1e12:.1f} ps down")
        return result

    # Pump alone, every input driven through 1 kohm and two bench inverters
    def pump_deck(self):
        lines = [self.supplies(),
                 "ven en vdd 0",
                 "xbias en iref ifloor vmid vdd vss cgmbias",
                 "xcpbias en iref biasp biasn vdd vss cpbias",
                 "* ifloor into a diode like the ring's floor input, so no ring runs",
                 "xfloor ifloor ifloor vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
                 "cw_biasp biasp vss 5f", "cw_biasn biasn vss 5f", "cw_iref iref vss 8f", "cw_vmid vmid vss 8f",
                 "xdut up upb dn dnb pump_en preset presetb biasp biasn vmid vctrl vdd vss cpump",
                 "* vhold stands for the filter, i(vhold) is the current into vctrl",
                 "vhold vctrl 0 0.9"]
        for name, true, complement in (("up", "up", "upb"), ("dn", "dn", "dnb"),
                                       ("pen", "pump_en", "pump_enb"), ("pre", "preset", "presetb")):
            lines += [f"v{name} {name}_src 0 0",
                      f"r{name} {name}_src {name}_a 1k",
                      f"x{name}1n {complement} {name}_a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
                      f"x{name}1p {complement} {name}_a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.64 ps=3.64",
                      f"x{name}2n {true} {complement} vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
                      f"x{name}2p {true} {complement} vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.64 ps=3.64"]
        return "\n".join(lines)

    def pump(self, voltages):
        """UP, DN and idle currents at each vctrl, and vmid and the preset resistance."""
        voltages = np.asarray(voltages, dtype=float)
        low, high = min(0.4, voltages.min()), max(1.4, voltages.max())
        sweep = f"dc vhold {low:.4g} {high:.4g} 0.025"
        states = [("idle", 0, 0, 1, 0), ("up", 1, 0, 1, 0), ("dn", 0, 1, 1, 0), ("preset", 0, 0, 0, 1)]
        control = []
        for name, up, down, enable, preset in states:
            control += [f"alter vup dc = {up * self.vdd}", f"alter vdn dc = {down * self.vdd}",
                        f"alter vpen dc = {enable * self.vdd}", f"alter vpre dc = {preset * self.vdd}",
                        sweep, f"wrdata pump_{name}.dat i(vhold)"]
        log("pump currents and preset path")
        self.run("pump", self.pump_deck(), "\n".join(control))
        curves = {}
        for name, *_ in states:
            curves[name] = self.read(f"pump_{name}.dat", ["i(vhold)"], scale="v-sweep")
        return pump_figures(curves, voltages)

    # Detector driving the real pump, ref and fb through 1 kohm and a bench inverter
    def detector_deck(self, ref_edges, fb_edges, limit_rise, hold, fine_edges, load=None):
        def wave(edges):
            # an inverter follows each source, so a falling source edge is a rising input edge
            points = [(0.0, self.vdd)]
            for edge in edges:
                points += [(edge - 25e-12, self.vdd), (edge + 25e-12, 0.0),
                           (edge + REF_PERIOD / 2 - 25e-12, 0.0), (edge + REF_PERIOD / 2 + 25e-12, self.vdd)]
            return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)

        hold_points = " ".join(f"{t:.6g} {v:.6g}" for t, v in hold)

        # Hold the step to PFD_EDGE_GRID near the edges of measured cycles with a flat
        # PWL source. With a plain 50 ps step the pulse ends near zero error moved by up
        # to 6 ps and the recovery charge by 0.5 fC from cycle to cycle.
        marks = set()
        for edge in fine_edges:
            for before, after, step in PFD_EDGE_GRID:
                first = round((edge - before) / step)
                marks.update(k * step for k in range(first, first + round((before + after) / step) + 1))
        grid = [f"{moment:.6g} 0" for moment in sorted(set(round(m, 15) for m in marks)) if moment > 0]
        grid_lines = ["+ " + " ".join(grid[k:k + 12]) for k in range(0, len(grid), 12)]
        lines = [f"vpfd vdd_pfd 0 {self.vdd}",
                 self.supplies(),
                 f"vref ref_src 0 pwl({wave(ref_edges)})",
                 f"vfb fb_src 0 pwl({wave(fb_edges)})",
                 f"vlim limit_src 0 pwl(0 {self.vdd} {limit_rise - 25e-12:.6g} {self.vdd} {limit_rise + 25e-12:.6g} 0)",
                 "rref ref_src ref_in 1k",
                 "xrefp ref ref_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
                 "xrefn ref ref_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
                 "rfb fb_src fb_in 1k",
                 "xfbp fb fb_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
                 "xfbn fb fb_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
                 "rlim limit_src limit_in 1k",
                 "xlimp limit limit_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
                 "xlimn limit limit_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
                 "xpfd ref fb limit upreq dnreq up upb dn dnb vdd_pfd vss pfd",
                 "* controller inputs on the raw requests",
                 "cl_upreq upreq vss 5f", "cl_dnreq dnreq vss 5f",
                 "* pump with its bias, enabled, preset off",
                 "ven en vdd 0", "vpen pump_en vdd 0", "vpre preset vss 0", "vpreb presetb vdd 0",
                 "xbias en iref ifloor vmid vdd vss cgmbias",
                 "xcpbias en iref biasp biasn vdd vss cpbias",
                 "xcp up upb dn dnb pump_en preset presetb biasp biasn vmid vctrl vdd vss cpump",
                 "xfloor ifloor ifloor vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
                 "cw_up up vss 3f", "cw_upb upb vss 3f", "cw_dn dn vss 3f", "cw_dnb dnb vss 3f",
                 "cw_biasp biasp vss 5f", "cw_biasn biasn vss 5f", "cw_iref iref vss 8f", "cw_vmid vmid vss 8f",
                 *(load or ["* vhold stands for the filter node, i(vhold) is the current into vctrl",
                            f"vhold vctrl 0 pwl({hold_points})"]),
                 "* time grid, no load on the circuit",
                 "vgrid grid 0 pwl(0 0", *grid_lines, "+ )",
                 "rgrid grid 0 1meg"]
        return "\n".join(lines)

    def detector(self, errors, cycle_voltages=(), hold_volts=0.9, missing_edge=True):
        """Reset pulse, charge and net width against phase error, locked-cycle charge
        at each of cycle_voltages, and the limited pulse after a missing reference edge.

        Each cycle is one reference period. The cycle's charge is the charge into
        the held vctrl from PFD_LEAD before its reference edge to PFD_LEAD before
        the next one, so it holds the reset pulse and the switch-on charge.
        """
        plan, edges, ref_edges, fb_edges, limit_rise, hold = detector_plan(
            errors, cycle_voltages, hold_volts, missing_edge)
        stop = edges[-1] + REF_PERIOD - PFD_LEAD / 2
        fine_edges = [edge + offset for edge, (kind, error, _) in zip(edges, plan)
                      if kind not in ("settle", "after") for offset in {0.0, error}]
        body = self.detector_deck(ref_edges, fb_edges, limit_rise, hold, fine_edges)
        control = [f"tran 5p {stop:.6g} 0 {PFD_MAX_STEP:.4g}",
                   "wrdata pfd.dat v(up) v(dn) i(vhold) v(ref) v(fb)"]
        log(f"detector and pump over {len(plan)} reference cycles")
        self.run("pfd", body, "\n".join(control))
        time, (up, down, current, ref, fb) = self.read("pfd.dat", ["v(up)", "v(dn)", "i(vhold)", "v(ref)", "v(fb)"])
        return detector_figures(time, up, down, current, ref, fb, self.level, edges, plan)

    def detector_gain(self, volts, centre):
        """Static phase and charge slope over -50 to +50 ps about it, with vctrl held at volts,
        from a grid first placed about centre."""
        for attempt in range(2):
            planned = [centre + offset for offset in GAIN_OFFSETS]
            errors = sorted({round(error, 15) for error in planned} | {0.0})
            found = self.detector(errors, hold_volts=volts, missing_edge=False)
            static, slope = locked_gain(*planned_points(found["phase"], found["charge"], planned),
                                        window=GAIN_FIT_WINDOW)
            log(f"detector gain at {volts:.4f} V about {centre * 1e12:.2f} ps: static phase "
                f"{static * 1e12:.2f} ps, slope {slope * 1e6:.2f} uA")
            if abs(static - centre) <= GAIN_RECENTRE:
                return static, slope
            centre = static
        raise MeasureError(f"the static phase at {volts:.4f} V moved off its grid twice")

    # Dividers from a ring stand-in, fb loaded as by the detector's input and the top
    def divider_deck(self):
        lines = [self.supplies(),
                 ".param per=1n",
                 "vck ck_src 0 pulse(0 {vdd} {2*per} {per/8} {per/8} {per*3/8} {per})",
                 "rck ck_src ck_a 500",
                 "xck1n ck_b ck_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
                 "xck1p ck_b ck_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
                 "* last stand-in inverter the size of the ring's restorer",
                 "xck2n ck ck_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58",
                 "xck2p ck ck_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58",
                 "* outbuf's clock input and the top's ck wire",
                 "cl_ck ck vss 2.4f", "cw_ck ck vss 10f",
                 ".param enrise=1n",
                 "ven_src en_src 0 pwl(0 0 {enrise} 0 {enrise+50p} {vdd})",
                 "ren en_src en_a 1k",
                 "xen1n en_b en_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
                 "xen1p en_b en_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
                 "xen2n en en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
                 "xen2p en en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
                 "vr0 r0 vss 0", "vr1 r1 vss 0", "vr2 r2 vss 0",
                 "xdiv2 ck en ck2 vdd vss div2",
                 "xdivn ck2 en r0 r1 r2 fb early late vdd vss divn",
                 "cw_ck2 ck2 vss 5f", "cw_fb fb vss 10f",
                 "* detector's fb input, its set and block NAND gates",
                 "xfbl1p fbl1 fb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
                 "xfbl1n fbl1 fb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
                 "xfbl2p fbl2 fb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
                 "xfbl2n fbl2 fb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
                 "cl_fbl1 fbl1 vss 2f", "cl_fbl2 fbl2 vss 2f",
                 "* controller inputs",
                 "cl_fb fb vss 5f", "cl_early early vss 5f", "cl_late late vss 5f"]
        return "\n".join(lines)

    def dividers(self, codes):
        """Ring cycles per fb period, strobe placement and delay at each ratio code.

        Each code runs with the ring at N times 50 MHz, from en low for
        DIV_LOW_CYCLES ring cycles, over DIV_PERIODS whole fb periods.
        """
        control = []
        runs = []
        for code in codes:
            if not 0 <= code <= 4:
                raise MeasureError(f"no ratio code {code}")
            ring_period = 1 / (2 * (8 + code) * FREF)
            enrise = DIV_LOW_CYCLES * ring_period
            stop = enrise + (DIV_PERIODS + 0.4) * REF_PERIOD
            step = ring_period / DIV_STEPS
            control += [f"alterparam per = {ring_period:.6g}",
                        f"alterparam enrise = {enrise:.6g}",
                        "reset",
                        *[f"alter vr{k} dc = {self.vdd if code >> k & 1 else 0}" for k in range(3)],
                        f"tran {step:.5g} {stop:.6g} 0 {step:.5g}",
                        f"wrdata div_{code}.dat v(ck) v(ck2) v(fb) v(early) v(late)",
                        "destroy all"]
            runs.append((code, enrise))
        log(f"dividers at ratio codes {', '.join(str(c) for c in codes)}")
        self.run("div", self.divider_deck(), "\n".join(control))
        result = {}
        for code, enrise in runs:
            time, signals = self.read(f"div_{code}.dat", ["v(ck)", "v(ck2)", "v(fb)", "v(early)", "v(late)"])
            result[code] = divider_figures(time, *signals, self.level, enrise, DIV_PERIODS)
        return result

    # Filter with its preset off and vmid held, for decks without the pump
    def filter_alone(self):
        return ["xlpf vctrl vss vdd filter_vmid vdd vss lpf", f"vfilter_vmid filter_vmid 0 {self.level}"]

    def lpf(self):
        """R, C1 and C2 of the filter at this corner, from its admittance at 0.9 V."""
        body = "\n".join([self.supplies(), "vac vctrl 0 dc 0.9 ac 1", *self.filter_alone()])
        control = ["ac dec 10 1k 10g",
                   "let yre = real(-i(vac))", "let yim = imag(-i(vac))",
                   "wrdata lpf.dat yre yim"]
        log("filter admittance")
        self.run("lpf", body, "\n".join(control))
        frequency, (real, imaginary) = self.read("lpf.dat", ["yre", "yim"], scale="frequency")
        return filter_fit(frequency, real + 1j * imaginary)


def detector_plan(errors, cycle_voltages=(), hold_volts=0.9, missing_edge=True):
    """Cycle plan of the detector run, with its edges, limit rise and vctrl steps.

    Each plan entry is (kind, phase error, vctrl). The run settles, reads the
    reset pulse, steps through the phase errors, then the locked cycles at each
    voltage, and last leaves out one reference edge with limit high.
    """
    errors = [float(e) for e in errors]
    if 0.0 not in errors:
        raise MeasureError("the phase grid must hold zero")
    plan = [("settle", 0.0, hold_volts), ("settle", 0.0, hold_volts), ("reset", 0.0, hold_volts)]
    plan += [("phase", error, hold_volts) for error in errors]
    for volts in cycle_voltages:
        plan += [("settle", 0.0, volts), ("cycle", 0.0, volts)]
    limit_rise = 1.0
    if missing_edge:
        limit_rise = PFD_FIRST_EDGE + (len(plan) + 0.5) * REF_PERIOD
        plan += [("settle", 0.0, hold_volts), ("missing", 0.0, hold_volts), ("after", 0.0, hold_volts)]
    edges = [PFD_FIRST_EDGE + k * REF_PERIOD for k in range(len(plan))]
    ref_edges = [edge for edge, (kind, _, _) in zip(edges, plan) if kind != "missing"]
    fb_edges = [edge + error for edge, (_, error, _) in zip(edges, plan)]

    # Move vctrl a quarter cycle after the edge of a settling cycle, so that no
    # measured window sees the step.
    hold = [(0.0, plan[0][2])]
    for edge, (kind, _, volts) in zip(edges, plan):
        if volts != hold[-1][1]:
            if kind != "settle":
                raise MeasureError("vctrl may only move in a settling cycle")
            moved = edge + REF_PERIOD / 4
            hold += [(moved, hold[-1][1]), (moved + 1e-9, volts)]
    return plan, edges, ref_edges, fb_edges, limit_rise, hold


def pump_figures(curves, voltages):
    """UP, DN and idle currents at each voltage, and vmid and the preset resistance,
    from the DC sweeps {state: (vctrl, [current into vctrl])}."""
    voltages = np.asarray(voltages, dtype=float)
    sweeps = {}
    for name in ("idle", "up", "dn", "preset"):
        if name not in curves:
            raise MeasureError(f"no {name} sweep")
        sweep, (current,) = curves[name]
        if np.any(np.diff(sweep) <= 0):
            raise MeasureError(f"the {name} sweep does not rise")
        if sweep[0] > voltages.min() + 1e-6 or sweep[-1] < voltages.max() - 1e-6:
            raise MeasureError(f"the {name} sweep does not cover the pump voltages")
        sweeps[name] = (sweep, current)
    result = {name: np.interp(voltages, *sweeps[name]) for name in ("idle", "up", "dn")}
    result["dn"] = -result["dn"]
    if min(result["up"].min(), result["dn"].min()) < 5e-6:
        raise MeasureError("a pump current under 5 uA, so the pump is not biased")
    result["vmid"], result["preset_r"] = preset_fit(*sweeps["preset"])
    return result


def pulse_after(time, value, level, when, limit):
    """Rise and fall of the first high pulse that starts after `when`, ending before `limit`."""
    rises = crossings(time, value, level, rising=True)
    falls = crossings(time, value, level, rising=False)
    rise = first_after(rises, when)
    fall = first_after(falls, rise)
    if fall > limit:
        raise MeasureError(f"the pulse from {rise * 1e9:.3f} ns has not ended at {limit * 1e9:.3f} ns")
    return rise, fall


def detector_figures(time, up, down, current, ref, fb, level, edges, plan):
    """Figures of the detector run, given each cycle's reference edge and plan entry.

    Phase errors are measured at the detector's inputs, t_fb - t_ref, so that the
    bench drivers add no skew to the transfer.
    """
    ref_edges = crossings(time, ref, level)
    fb_edges = crossings(time, fb, level)
    result = {"phase": [], "charge": [], "width": [], "cycle_volts": [], "cycle_charge": []}
    for k, (edge, (kind, error, volts)) in enumerate(zip(edges, plan)):
        start = edge - PFD_LEAD
        stop = edge + REF_PERIOD - PFD_LEAD
        if kind == "reset":
            result["reset"] = overlap(one_pulse(time, up, level, start, stop, "up"),
                                      one_pulse(time, down, level, start, stop, "dn"))
        elif kind == "phase":
            up_pulses = pulses(time, up, level, start, stop)
            down_pulses = pulses(time, down, level, start, stop)
            if not up_pulses or not down_pulses:
                raise MeasureError(f"cycle {k} lacks an up or a dn pulse")
            measured = first_after(fb_edges, start) - first_after(ref_edges, start)
            if abs(measured - error) > 50e-12:
                raise MeasureError(f"cycle {k} reached the detector at {measured * 1e12:.1f} ps, "
                                   f"planned {error * 1e12:.1f} ps")
            result["phase"].append(measured)
            result["width"].append(sum(b - a for a, b in up_pulses) - sum(b - a for a, b in down_pulses))
            result["charge"].append(integral(time, current, start, stop))
        elif kind == "cycle":
            result["cycle_volts"].append(volts)
            result["cycle_charge"].append(integral(time, current, start, stop))
        elif kind == "missing":
            # the dn pulse starts at the fb edge and lasts until the limit or the next reference edge
            if np.any((ref_edges > start) & (ref_edges < stop)):
                raise MeasureError(f"cycle {k} should have no reference edge")
            rise, fall = pulse_after(time, down, level, start, stop + REF_PERIOD / 2)
            result["limited_pulse"] = fall - rise
            result["missing_charge"] = integral(time, current, start, fall + PFD_LEAD)
    if "reset" not in result:
        raise MeasureError("the detector run held no reset cycle")
    order = np.argsort(result["phase"])
    for name in ("phase", "charge", "width"):
        result[name] = [result[name][k] for k in order]
    if len(result["phase"]) >= 2:
        result["dead_zone"] = dead_zone(result["phase"], result["width"])
    return result


# Detector gain about the locked static phase

GAIN_WINDOW = 50e-12

# Errors of the gain run about the static phase. The charge is not a straight line
# over 100 ps, so the fit takes the five planned errors alone, spread evenly over
# -50 to +50 ps, and a grid whose centre lies more than GAIN_RECENTRE from the
# static phase it finds is run again about that phase.
GAIN_OFFSETS = [-50e-12, -25e-12, 0.0, 25e-12, 50e-12]
GAIN_FIT_WINDOW = 60e-12
GAIN_RECENTRE = 5e-12
GAIN_MATCH = 5e-12


def planned_points(phase_s, charge_c, planned, match=GAIN_MATCH):
    """The table's point nearest each planned error, which must lie within match, in rising order."""
    if len(phase_s) != len(charge_c) or not len(phase_s):
        raise MeasureError("the detector table needs one charge for each error")
    chosen = []
    for plan in sorted(planned):
        nearest = min(range(len(phase_s)), key=lambda k: abs(phase_s[k] - plan))
        if abs(phase_s[nearest] - plan) > match or nearest in chosen:
            raise MeasureError(f"no measured error lies within {match * 1e12:g} ps of {plan * 1e12:.1f} ps")
        chosen.append(nearest)
    return [phase_s[k] for k in chosen], [charge_c[k] for k in chosen]


def locked_gain(phase_s, charge_c, window=GAIN_WINDOW):
    """Static phase and charge slope about it, from a detector table.

    The static phase is where the charge of a cycle crosses zero, by linear
    interpolation between the two table points around it. The slope is a least
    squares line through the points within window of it, which needs three
    points with at least one on each side. Returns (static_s, slope_a).
    """
    phase_s = np.asarray(phase_s, dtype=float)
    charge_c = np.asarray(charge_c, dtype=float)
    if phase_s.ndim != 1 or phase_s.shape != charge_c.shape or phase_s.size < 3:
        raise MeasureError("the detector table needs three or more errors, each with a charge")
    if not (np.all(np.isfinite(phase_s)) and np.all(np.isfinite(charge_c))):
        raise MeasureError("the detector table holds a value that is not finite")
    if np.any(np.diff(phase_s) <= 0):
        raise MeasureError("the detector table's errors must rise")

    # Find the zero crossing of the charge, which must rise through it
    crossings = [k for k in range(len(phase_s) - 1) if charge_c[k] <= 0 < charge_c[k + 1]]
    if len(crossings) != 1:
        raise MeasureError(f"the detector charge rises through zero {len(crossings)} times in the table")
    k = crossings[0]
    static = phase_s[k] - charge_c[k] * (phase_s[k + 1] - phase_s[k]) / (charge_c[k + 1] - charge_c[k])

    # Fit the points about it
    near = np.abs(phase_s - static) <= window
    if near.sum() < 3 or not np.any(phase_s[near] < static) or not np.any(phase_s[near] > static):
        raise MeasureError(f"the detector table has too few errors within {window * 1e12:.0f} ps "
                           f"of the static phase {static * 1e12:.1f} ps")
    slope = float(np.polyfit(phase_s[near], charge_c[near], 1)[0])
    if not slope > 0:
        raise MeasureError(f"the detector charge falls with phase error about {static * 1e12:.1f} ps")
    return float(static), slope

