"""Reference spur bench"""

import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
from benchlib import waves, wrdata  # noqa: E402

MeasureError = blocks.MeasureError

FREF = blocks.FREF
PERIOD = blocks.REF_PERIOD
TARGET_HZ = 1.2e9
HARMONICS = 5

# Ring runs
SEARCH_VOLTS = 0.9
SEARCH_BOUND = 1.6e-9
RING_STEP = 15e-12
SLOWER_BOUND = 1.5
SECOND_POINT = 0.15
GAIN_SPAN = 0.025
CONTROL_RANGE = (0.4, 1.4)

# Locked pattern runs. The filter's charge settles within a cycle of the start, and
# the bias lines within two.
SEARCH_SETTLE = 1
SEARCH_PERIODS = 2
RIPPLE_SETTLE = 2
RIPPLE_PERIODS = 3
SEARCH_RUNS = 3
SLOPE_GUESS = 60e-6
OVERSHOOT = 2.0
OFFSET_TOLERANCE = 50e-12
STARTUP_TOLERANCE = 2e-15
RESAMPLE = 8000
REPEAT_LIMIT = 0.1

PATTERN_VECTORS = ["v(vctrl)", "v(xlpf.nz)", "v(ref)", "v(fb)"]


def log(text):
    print(f"spur: {text}", flush=True)


# Measurements

def read_table(path, vectors):
    """Time and the named vectors of a wrdata table."""
    try:
        table = wrdata.read(path, vectors)
    except wrdata.WrdataError as err:
        raise MeasureError(str(err)) from err
    return table["time"], [table[name] for name in vectors]


def check_wave(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise MeasureError("a waveform needs equal time and value columns of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("a waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("a waveform's time does not rise")
    return time, value


def covered(time, start, periods, period=PERIOD):
    if int(periods) != periods or periods < 1:
        raise MeasureError("the ripple window holds no whole period")
    if time[0] > start + 1e-15 or time[-1] < start + periods * period - 1e-15:
        raise MeasureError(f"the waveform does not cover {periods} whole periods "
                           f"from {start * 1e9:.3f} ns")


def period_means(time, value, start, periods, period=PERIOD):
    """Mean of value over each of `periods` whole periods from start."""
    time, value = check_wave(time, value)
    covered(time, start, periods, period)
    return np.array([waves.integral(time, value, start + k * period, start + (k + 1) * period) / period
                     for k in range(int(periods))])


def drift(time, value, start, periods, period=PERIOD):
    """Linear drift of value in V/s, fitted through the means of whole periods.

    The means of a periodic pattern are equal, so the fit sees the drift alone,
    where a line through the samples would also take up the pattern's own slope.
    """
    means = period_means(time, value, start, periods, period)
    if len(means) < 2:
        raise MeasureError("the drift needs two or more whole periods")
    centres = start + (np.arange(len(means)) + 0.5) * period
    return float(np.polyfit(centres, means, 1)[0])


def detrended(time, value, start, periods, period=PERIOD, samples=RESAMPLE):
    """Uniform grid over whole periods from start, and value on it with its drift removed."""
    slope = drift(time, value, start, periods, period)
    grid = start + np.arange(int(periods) * samples + 1) * (period / samples)
    return grid, np.interp(grid, time, value) - slope * (grid - start)


def coefficients(time, value, start, periods, count=HARMONICS, period=PERIOD):
    """Complex amplitudes of harmonics 1 to count of 1/period over whole periods from
    start, drift removed, so that a sine of peak A gives magnitude A."""
    grid, ripple = detrended(time, value, start, periods, period)
    span = grid[-1] - grid[0]
    found = []
    for k in range(1, count + 1):
        product = ripple * np.exp(-2j * math.pi * k * (grid - start) / period)
        found.append(np.sum((product[1:] + product[:-1]) * np.diff(grid)) / span)
    return np.array(found)


def harmonics(time, value, start, periods, count=HARMONICS, period=PERIOD):
    """Peak amplitude of harmonics 1 to count, drift removed."""
    return [float(v) for v in np.abs(coefficients(time, value, start, periods, count, period))]


def repeat_error(time, value, start, periods, period=PERIOD):
    """Largest change between the last two periods, drift removed, as a share of the peak to peak."""
    if periods < 2:
        raise MeasureError("the repeat check needs two or more whole periods")
    _, ripple = detrended(time, value, start, periods, period)
    last = ripple[-RESAMPLE - 1:]
    before = ripple[-2 * RESAMPLE - 1:-RESAMPLE]
    swing = float(np.ptp(last))
    if swing <= 0:
        raise MeasureError("the ripple is flat")
    return float(np.max(np.abs(last - before))) / swing


def cycle_charges(time, vctrl, node, start, periods, c1, c2, period=PERIOD):
    """Net charge into the filter in each whole period from start, from the charge that
    C1 (on node) and C2 (on vctrl) hold at the period boundaries."""
    time, vctrl = check_wave(time, vctrl)
    _, node = check_wave(time, node)
    covered(time, start, periods, period)
    if not (c1 > 0 and c2 > 0):
        raise MeasureError("the filter capacitors must be positive")
    marks = start + np.arange(int(periods) + 1) * period
    return np.diff(c1 * np.interp(marks, time, node) + c2 * np.interp(marks, time, vctrl))


def settled_charge(charges, settle, name="run"):
    """Mean charge of the cycles after `settle`, refusing a first cycle far from it,
    which shows a detector that did not start idle."""
    if not 1 <= settle < len(charges):
        raise MeasureError(f"{name}: {len(charges)} cycles leave none after {settle} settling cycles")
    charge = float(np.mean(charges[settle:]))
    if abs(charges[0] - charge) > STARTUP_TOLERANCE:
        raise MeasureError(f"{name}: the detector did not start idle, its first cycle moved "
                           f"{charges[0] * 1e15:+.2f} fC against {charge * 1e15:+.2f} fC later")
    return charge


def sideband_dbc(kvco, amplitude, harmonic, fref=FREF):
    """Narrowband FM sideband of a ripple harmonic, relative to the carrier."""
    if not (kvco > 0 and amplitude > 0 and harmonic >= 1 and fref > 0):
        raise MeasureError(f"no sideband for gain {kvco:g} Hz/V, ripple {amplitude:g} V at harmonic {harmonic}")
    return 20 * math.log10(kvco * amplitude / (2 * harmonic * fref))


def worst(spurs):
    """Harmonic number and level of the largest spur."""
    spurs = [float(s) for s in spurs]
    if not spurs or not all(math.isfinite(s) for s in spurs):
        raise MeasureError("no finite spur to pick from")
    index = int(np.argmax(spurs))
    return index + 1, spurs[index]


def search_band(frequency_at, target):
    """Band that the controller's search leaves: from b3 down each bit stays set while
    the ring at that code still reaches the target."""
    band = 0
    measured = {}
    for bit in (8, 4, 2, 1):
        trial = band | bit
        measured[trial] = frequency_at(trial)
        if measured[trial] >= target:
            band = trial
    return band, measured


def crossing(volts, freqs, target):
    """Voltage where a line through two ring points reaches target, and its slope."""
    (v1, v2), (f1, f2) = volts, freqs
    if v2 == v1:
        raise MeasureError("the ring points share one voltage")
    gain = (f2 - f1) / (v2 - v1)
    if not gain > 0:
        raise MeasureError(f"the ring does not speed up from {v1:.3f} to {v2:.3f} V")
    return v1 + (target - f1) / gain, gain


def next_offset(offsets, charges, slope=SLOPE_GUESS, overshoot=OVERSHOOT):
    """Next fb offset of the charge search, aimed past the zero so that it brackets it."""
    if len(offsets) > 1:
        slope = (charges[-1] - charges[-2]) / (offsets[-1] - offsets[-2])
        if not slope > 0:
            raise MeasureError("the cycle charge does not rise with the fb offset")
    return offsets[-1] - overshoot * charges[-1] / slope


def to_zero_charge(first, second):
    """Linear interpolation of (charge, value) pairs to zero charge; the charges must
    bracket zero, and the values may be arrays."""
    (q1, v1), (q2, v2) = first, second
    if q1 == 0:
        return v1
    if q2 == 0:
        return v2
    if q1 * q2 > 0:
        raise MeasureError(f"{q1 * 1e15:.3f} and {q2 * 1e15:.3f} fC do not bracket zero")
    return v1 + (v2 - v1) * (-q1) / (q2 - q1)


def bracketing(points):
    """The two neighbouring (offset, charge) points that bracket zero charge most closely."""
    points = sorted(points)
    pairs = [(b[0] - a[0], a, b) for a, b in zip(points[:-1], points[1:]) if a[1] * b[1] <= 0]
    if not pairs:
        raise MeasureError("the charge search does not bracket zero: "
                           + ", ".join(f"{q * 1e15:+.3f} fC at {o * 1e12:.1f} ps" for o, q in points))
    _, first, second = min(pairs)
    return first, second


# Simulation

class Spur:
    def __init__(self):
        self.corner = os.environ.get("SIGNOFF_CORNER", "unknown")
        self.measure = blocks.Blocks()
        self.vdd = self.measure.vdd
        self.rings = 0
        self.filter = None

    def ring_points(self, band, volts, bound):
        self.rings += 1
        steps = max(blocks.RING_LEAST_STEPS, round(bound / RING_STEP))
        found = self.measure.ring_runs(band, [(v, bound, steps) for v in volts], f"spur{self.rings}")
        for v, (freq, _) in zip(volts, found):
            log(f"band {band} runs at {freq / 1e9:.4f} GHz at {v:.4f} V")
        return [freq for freq, _ in found]

    def locked_ring(self):
        """Locked band, its control voltage for TARGET_HZ and the ring gain there."""
        measured = {}

        # Bound each trial's period by the nearest band already measured
        def frequency_at(band):
            slower = [b for b in measured if b > band]
            faster = [b for b in measured if b < band]
            if slower:
                bound = 1 / measured[min(slower)]
            elif faster:
                bound = SLOWER_BOUND / measured[max(faster)]
            else:
                bound = SEARCH_BOUND
            measured[band], = self.ring_points(band, [SEARCH_VOLTS], bound)
            return measured[band]

        band, _ = search_band(frequency_at, TARGET_HZ)
        if band not in measured:
            frequency_at(band)
        log(f"the search leaves band {band}")

        # Take a second point towards the target
        if measured[band] < TARGET_HZ:
            volts = (SEARCH_VOLTS, SEARCH_VOLTS + SECOND_POINT)
            freqs = [measured[band]] + self.ring_points(band, volts[1:], 1 / measured[band])
        else:
            volts = (SEARCH_VOLTS - SECOND_POINT, SEARCH_VOLTS)
            freqs = self.ring_points(band, volts[:1], SLOWER_BOUND / measured[band]) + [measured[band]]
        estimate, _ = crossing(volts, freqs, TARGET_HZ)

        # Measure the gain from a pair around the crossing
        for _ in range(2):
            if not CONTROL_RANGE[0] <= estimate <= CONTROL_RANGE[1]:
                raise MeasureError(f"band {band} reaches {TARGET_HZ / 1e9:g} GHz only at {estimate:.3f} V, "
                                   f"outside {CONTROL_RANGE[0]} to {CONTROL_RANGE[1]} V")
            pair = (estimate - GAIN_SPAN, estimate + GAIN_SPAN)
            freqs = self.ring_points(band, pair, 1.1 / TARGET_HZ)
            estimate, gain = crossing(pair, freqs, TARGET_HZ)
            if freqs[0] <= TARGET_HZ <= freqs[1]:
                return band, estimate, gain
            log(f"the pair misses {TARGET_HZ / 1e9:g} GHz, so it is centred again on {estimate:.4f} V")
        raise MeasureError(f"no pair of points in band {band} brackets {TARGET_HZ / 1e9:g} GHz")

    def pattern(self, name, vlock, offset, settle, periods):
        """Detector, pump and filter over `settle` and then `periods` reference cycles,
        with fb `offset` behind the reference."""
        if self.filter is None:
            self.filter = self.measure.lpf()
        _, c1, c2 = self.filter
        cycles = settle + periods
        edges = [blocks.PFD_FIRST_EDGE + k * PERIOD for k in range(cycles)]
        fb_planned = [edge + offset for edge in edges]
        load = ["* the filter, started at the locked voltage",
                "xlpf vctrl preset presetb vmid vdd vss lpf",
                "* the ring's control input, unpowered so that the ring does not run",
                "xvco vctrl vss vss vss vss vss ring_ck vss vss vco",
                "cw_vctrl vctrl vss 12f",
                f".ic v(vctrl)={vlock:.5f} v(xlpf.nz)={vlock:.5f}",
                "* Start the detector idle. At ff and -40 C its operating point is otherwise a",
                "* metastable state with both requests near mid-rail, and the first cycle pumps up.",
                ".ic v(xpfd.up_req)=0 v(xpfd.dn_req)=0"]

        # Hold limit high from before the first edge, as the controller does in lock
        body = self.measure.detector_deck(edges, fb_planned, 1e-9, [(0.0, vlock)], edges + fb_planned,
                                          load=load)
        stop = edges[-1] + PERIOD - blocks.PFD_LEAD / 2
        control = [f"tran 5p {stop:.6g} 0 {blocks.PFD_MAX_STEP:.4g}",
                   f"wrdata {name}.dat " + " ".join(PATTERN_VECTORS)]
        log(f"{name}: {cycles} reference cycles with fb {offset * 1e12:+.2f} ps behind the reference")
        self.measure.run(name, body, "\n".join(control))
        time, (vctrl, node, ref, fb) = read_table(self.measure.folder / f"{name}.dat", PATTERN_VECTORS)

        # Offset as the detector's inputs see it
        ref_edges = waves.crossings(time, ref, self.measure.level)
        fb_edges = waves.crossings(time, fb, self.measure.level)
        if len(ref_edges) != cycles or len(fb_edges) != cycles:
            raise MeasureError(f"{name}: {len(ref_edges)} reference and {len(fb_edges)} fb edges, "
                               f"{cycles} planned")
        measured = float(np.mean(fb_edges[settle:] - ref_edges[settle:]))
        if abs(measured - offset) > OFFSET_TOLERANCE:
            raise MeasureError(f"{name}: fb reached the detector {measured * 1e12:.1f} ps behind the "
                               f"reference, {offset * 1e12:.1f} ps planned")

        start = edges[0] - blocks.PFD_LEAD
        charges = cycle_charges(time, vctrl, node, start, cycles, c1, c2)
        log(f"{name}: cycle charges " + ", ".join(f"{q * 1e15:+.3f}" for q in charges) + " fC")
        charge = settled_charge(charges, settle, name)
        window = start + settle * PERIOD
        return {"name": name, "offset": offset, "measured": measured, "charge": charge,
                "coefficients": coefficients(time, vctrl, window, periods),
                "wave": (time, vctrl, window, periods)}

    def locked_pattern(self, vlock):
        """Search runs that bracket zero cycle charge, then the ripple run at the zero."""
        runs = [self.pattern("search1", vlock, 0.0, SEARCH_SETTLE, SEARCH_PERIODS)]
        while True:
            points = [(run["offset"], run["charge"]) for run in runs]
            try:
                first, second = bracketing(points)
                break
            except MeasureError:
                if len(runs) == SEARCH_RUNS:
                    raise
            offsets, charges = zip(*points)
            runs.append(self.pattern(f"search{len(runs) + 1}", vlock, next_offset(offsets, charges),
                                     SEARCH_SETTLE, SEARCH_PERIODS))
        offset = to_zero_charge((first[1], first[0]), (second[1], second[0]))
        ripple = self.pattern("ripple", vlock, offset, RIPPLE_SETTLE, RIPPLE_PERIODS)
        return ripple, runs


def at_zero_charge(ripple, runs):
    """Offset and ripple coefficients at zero cycle charge, interpolated between the ripple
    run and the nearest run whose charge has the other sign."""
    if ripple["charge"] == 0:
        return ripple["measured"], ripple["coefficients"], ripple
    others = [run for run in runs if run["charge"] * ripple["charge"] < 0]
    if not others:
        raise MeasureError("no run has a cycle charge of the other sign than the ripple run")
    partner = min(others, key=lambda run: abs(run["offset"] - ripple["offset"]))
    offset = to_zero_charge((ripple["charge"], ripple["measured"]), (partner["charge"], partner["measured"]))
    found = to_zero_charge((ripple["charge"], ripple["coefficients"]),
                           (partner["charge"], partner["coefficients"]))
    return offset, found, partner


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    bench = Spur()
    log(f"corner {bench.corner} at {bench.vdd} V")

    # Ring gain at the locked band
    band, vlock, gain = bench.locked_ring()
    log(f"band {band} reaches {TARGET_HZ / 1e9:g} GHz at {vlock:.4f} V with {gain / 1e9:.4f} GHz/V")
    print(f"locked_band = {band}")
    print(f"vlock_v = {vlock:.4f}")
    print(f"kvco_ghz_per_v = {gain / 1e9:.4f}")

    # Locked detector pattern
    ripple, runs = bench.locked_pattern(vlock)
    repeat = repeat_error(*ripple["wave"])
    log(f"ripple run: {ripple['charge'] * 1e15:+.3f} fC a cycle, its last two periods differ by "
        f"{repeat * 100:.2f}% of the peak to peak")
    if repeat > REPEAT_LIMIT:
        raise MeasureError(f"the pattern does not repeat, its last two periods differ by {repeat * 100:.1f}%")
    log("ripple run as simulated: " + ", ".join(f"{abs(c) * 1e6:.2f}" for c in ripple["coefficients"]) + " uV")
    offset, found, partner = at_zero_charge(ripple, runs)
    log(f"figures taken to zero charge with {partner['name']}")
    print(f"static_offset_ps = {offset * 1e12:.2f}")
    print(f"ripple_charge_fc = {ripple['charge'] * 1e15:.4f}")

    # Sidebands
    amplitudes = [float(v) for v in np.abs(found)]
    spurs = [sideband_dbc(gain, v, k) for k, v in enumerate(amplitudes, start=1)]
    for k, (v, dbc) in enumerate(zip(amplitudes, spurs), start=1):
        print(f"ripple_uv_{k} = {v * 1e6:.3f}")
        print(f"spur_dbc_{k} = {dbc:.2f}")
    harmonic, level = worst(spurs)
    log(f"the largest sideband is at {harmonic} x {FREF / 1e6:g} MHz")
    print(f"ref_spur_dbc = {level:.2f}")
    print(f"bench_cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as err:
        print(f"spur: {err}", file=sys.stderr)
        sys.exit(1)
