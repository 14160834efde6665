"""Random jitter estimate at 1.2 GHz"""

import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import ring_noise  # noqa: E402
from benchlib import model_program, spice  # noqa: E402
from benchlib.waves import crossings, first_after  # noqa: E402
from benchlib.params import write_params  # noqa: E402

MeasureError = blocks.MeasureError

FREF = blocks.FREF
TARGET_HZ = 1.2e9
RATIO_CODE = 4
DIVIDE = 24

# Integration band and its grid
BAND = (100e3, 25e6)
GRID_POINTS = 61

# The .noise runs reach past the band on both sides and are read onto the grid
NOISE_SWEEP = "dec 20 30k 80meg"

# Detector run near zero error, for the reset pulse and a first static phase
DETECTOR_ERRORS = (-80e-12, -40e-12, -15e-12, 0.0, 15e-12, 40e-12, 80e-12)

# Ring table written around the lock voltage for the model's gain
RING_TABLE_SPAN = 0.02

# Path runs. Each logic path is simulated with its internal nets written out,
# at 50 steps a ring cycle and the detector deck's own grid.
PATH_STEPS = 50
PATH_CYCLES = 6
PATH_LAG = 3e-9
VECTORS_A_FILE = 16

# Timing bound of the logic. Every net that moves an output edge, traced back
# through the fets' gates and channels, is taken as a 1 fF node with the slew
# measured at its own crossing. The sqrt(kT/C) / slew sum is doubled, because a
# switching gate adds its own channel noise to kT/C.
BOLTZMANN = 1.380649e-23
NODE_CAP = 1e-15
BOUND_MARGIN = 2.0
SUPPLY_NETS = {"0", "vdd", "vss", "vdd_pfd", "gnd"}
FET = re.compile(r"sky130_fd_pr__[np]fet", re.I)
RESISTOR = re.compile(r"sky130_fd_pr__res", re.I)

SOURCES = ("ring", "pump_bias", "filter", "detector_dividers", "outbuf")

# Largest error of the filter's .noise against 4kT/R before the bench stops
FILTER_NOISE_TOLERANCE = 0.1

# Largest mismatch of the probed UP current against the pump sweep
PROBE_TOLERANCE = 0.02


def log(text):
    print(f"jitter: {text}", file=sys.stderr, flush=True)


# Spectra

def offset_grid(low=BAND[0], high=BAND[1], points=GRID_POINTS):
    if not (0 < low < high) or points < 2:
        raise MeasureError("the offset grid needs 0 < low < high and two or more points")
    return np.logspace(math.log10(low), math.log10(high), points)


def check_psd(name, offsets, psd):
    """Refuse a spectrum that is not positive and finite on rising offsets."""
    offsets = np.asarray(offsets, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if offsets.ndim != 1 or offsets.shape != psd.shape or len(offsets) < 2:
        raise MeasureError(f"{name}: a spectrum needs equal offset and value columns of two or more points")
    if not np.all(np.isfinite(offsets)) or np.any(offsets <= 0) or np.any(np.diff(offsets) <= 0):
        raise MeasureError(f"{name}: the offsets are not positive and rising")
    if not np.all(np.isfinite(psd)):
        raise MeasureError(f"{name}: the noise holds NaN or an infinite value")
    if np.any(psd <= 0):
        low = offsets[np.argmin(psd)]
        raise MeasureError(f"{name}: the noise is zero or negative at {low:.4g} Hz")
    return offsets, psd


def loglog(offsets, at, psd, name="spectrum"):
    """Spectrum read at the offsets by straight lines on log-log axes, inside its own range."""
    at, psd = check_psd(name, at, psd)
    offsets = np.asarray(offsets, dtype=float)
    if offsets.min() < at[0] * (1 - 1e-9) or offsets.max() > at[-1] * (1 + 1e-9):
        raise MeasureError(f"{name}: the spectrum runs from {at[0]:.4g} to {at[-1]:.4g} Hz, "
                           f"short of {offsets.min():.4g} to {offsets.max():.4g} Hz")
    return np.exp(np.interp(np.log(offsets), np.log(at), np.log(psd)))


def integrate(offsets, psd, low=BAND[0], high=BAND[1]):
    """Integral of a one-sided spectrum from low to high, a power law between points."""
    offsets, psd = check_psd("integral", offsets, psd)
    if offsets[0] > low * (1 + 1e-9) or offsets[-1] < high * (1 - 1e-9):
        raise MeasureError(f"the spectrum runs from {offsets[0]:.4g} to {offsets[-1]:.4g} Hz, "
                           f"short of {low:.4g} to {high:.4g} Hz")
    inside = (offsets > low) & (offsets < high)
    grid = np.concatenate(([low], offsets[inside], [high]))
    values = loglog(grid, offsets, psd)
    total = 0.0
    for f1, f2, s1, s2 in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        exponent = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(exponent + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (exponent + 1) * ((f2 / f1) ** (exponent + 1) - 1)
    return total


def rms_ps(offsets, psd, carrier_hz=TARGET_HZ, low=BAND[0], high=BAND[1]):
    """Rms jitter in ps of a one-sided phase spectrum in rad^2/Hz over low..high."""
    return math.sqrt(integrate(offsets, psd, low, high)) / (2 * math.pi * carrier_hz) * 1e12


def dbc(psd):
    """Single-sideband phase noise in dBc/Hz of a one-sided phase spectrum."""
    return 10 * np.log10(np.asarray(psd, dtype=float) / 2)


def duty(reset_pulse, period=blocks.REF_PERIOD):
    """Fraction of the reference period that the pump's sources drive vctrl in lock."""
    if not 0 < reset_pulse < period:
        raise MeasureError(f"a reset pulse of {reset_pulse * 1e12:.1f} ps gives no duty in a "
                           f"{period * 1e9:.1f} ns period")
    return reset_pulse / period


def duty_weighted(on, idle, fraction):
    """Mean current noise of a pump that is on for a fraction of the period.

    White noise follows the fraction. The flicker of the always-biased sources
    would follow its square, and the fraction is kept for it too, which is the
    larger figure.
    """
    on = np.asarray(on, dtype=float)
    idle = np.asarray(idle, dtype=float)
    if not 0 < fraction < 1:
        raise MeasureError(f"a duty of {fraction:g} is not between 0 and 1")
    if on.shape != idle.shape:
        raise MeasureError("the on and idle spectra have different lengths")
    return fraction * on + (1 - fraction) * idle


def timing_psd(sigma_s, rate_hz):
    """One-sided spectrum in s^2/Hz of independent edge errors of sigma_s at rate_hz."""
    if not (sigma_s >= 0 and rate_hz > 0):
        raise MeasureError(f"no timing spectrum for {sigma_s:g} s at {rate_hz:g} Hz")
    return 2 * sigma_s ** 2 / rate_hz


def crossings_with_slew(time, value, level):
    """Times where value crosses level either way, and the slope in V/s there."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    above = value > level
    index = np.nonzero(above[:-1] != above[1:])[0]
    rise = value[index + 1] - value[index]
    span = time[index + 1] - time[index]
    return time[index] + (level - value[index]) * span / rise, np.abs(rise / span)


def causal_nodes(time, waves, linked, output, start, stop, level):
    """{net: slew} of the output and every net that moved it, traced back from the
    output's crossing at stop. A net joins when it is linked to a net already found
    and crossed level after start and before that net's crossing."""
    table = {name: crossings_with_slew(time, wave, level) for name, wave in waves.items()}
    if output not in table:
        raise MeasureError(f"no wave of {output}")
    moments, slopes = table[output]
    near = np.nonzero(np.abs(moments - stop) < 1e-15 + 1e-6 * abs(stop))[0]
    if len(near) != 1:
        raise MeasureError(f"{output} does not cross at {stop * 1e9:.4f} ns")
    found = {output: float(slopes[near[0]])}
    queue = [(output, stop)]
    while queue:
        net, moment = queue.pop()
        for source in sorted(linked.get(net, ())):
            if source in found or source not in table:
                continue
            moments, slopes = table[source]
            earlier = np.nonzero((moments > start) & (moments < moment))[0]
            if len(earlier):
                k = earlier[-1]
                found[source] = float(slopes[k])
                queue.append((source, float(moments[k])))
    return found


def path_sigma(slews, temp_c):
    """Bound on the rms timing error that the switching nodes of a path add to its edge."""
    slews = np.asarray(slews, dtype=float)
    if len(slews) == 0 or not np.all(np.isfinite(slews)) or np.any(slews <= 0):
        raise MeasureError("a path needs one or more positive slews")
    kelvin = temp_c + 273.15
    return BOUND_MARGIN * math.sqrt(float(np.sum(BOLTZMANN * kelvin / NODE_CAP / slews ** 2)))


def edge_after(time, value, level, when, rising=True):
    found = crossings(np.asarray(time), np.asarray(value), level, rising)
    return first_after(found, when)


def shares(figures):
    """Root sum of squares of the shares in ps, and the ring's share of the variance in %."""
    for name in SOURCES:
        if name not in figures:
            raise MeasureError(f"no {name} share")
        if not (math.isfinite(figures[name]) and figures[name] > 0):
            raise MeasureError(f"the {name} share is {figures[name]!r} ps")
    total = math.sqrt(sum(figures[name] ** 2 for name in SOURCES))
    return total, 100 * figures["ring"] ** 2 / total ** 2


def largest(figures):
    """Name of the largest share."""
    if not figures:
        raise MeasureError("no share to pick from")
    return max(figures, key=lambda name: figures[name])


# Netlist

def subcircuits(text):
    """{name: (ports, body cards)} of every subcircuit in a netlist."""
    cards = []
    for line in text.splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            cards.append(line.strip())
    found = {}
    current = None
    for card in cards:
        words = card.split()
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            found[current] = ([w.lower() for w in words[2:] if "=" not in w], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(words)
    return found


def card_nets(words):
    """Nets of one device or instance card, and the subcircuit of an instance."""
    kind = words[0][0].lower()
    pins = [w.lower() for w in words[1:] if "=" not in w]
    if kind == "x":
        return pins[:-1], pins[-1]
    if kind in "rcld":
        return pins[:2], None
    if kind in "mq":
        return pins[:-1], None
    return [], None


def internal_nets(text, cell, prefix):
    """Simulator names of the nets inside an instance of a subcircuit, nested
    instances of the netlist's own subcircuits included, ports and supplies left out."""
    found = subcircuits(text)
    names = []

    def walk(name, path):
        if name not in found:
            raise MeasureError(f"no subcircuit {name} in the netlist")
        ports, body = found[name]
        own = set()
        for words in body:
            pins, child = card_nets(words)
            if child in found:
                pins = pins[:len(found[child][0])]
                walk(child, path + words[0].lower() + ".")
            own.update(pins)
        names.extend(path + net for net in sorted(own - set(ports) - SUPPLY_NETS))

    walk(cell.lower(), prefix)
    return names


def links(text, cell, prefix):
    """{net: nets that can move it} of an instance (named by prefix) of a subcircuit
    whose pins carry the ports' own names, flattened through the netlist's own
    subcircuits. A fet's drain and source each follow its gate and the other one,
    and a resistor joins its two ends."""
    found = subcircuits(text)
    linked = {}

    def join(net, sources):
        if net:
            linked.setdefault(net, set()).update(source for source in sources if source and source != net)

    def walk(name, path, mapping):
        if name not in found:
            raise MeasureError(f"no subcircuit {name} in the netlist")

        def full(net):
            if net in SUPPLY_NETS:
                return None
            return mapping[net] if net in mapping else path + net

        for words in found[name][1]:
            pins, child = card_nets(words)
            if child in found:
                walk(child, path + words[0].lower() + ".",
                     {port: full(pin) for port, pin in zip(found[child][0], pins)})
            elif ((child and FET.match(child)) or words[0][0].lower() == "m") and len(pins) >= 3:
                drain, gate, source = (full(pin) for pin in pins[:3])
                join(drain, (gate, source))
                join(source, (gate, drain))
            elif (child and RESISTOR.match(child)) or words[0][0].lower() == "r":
                first, second = (full(pin) for pin in pins[:2])
                join(first, (second,))
                join(second, (first,))

    cell = cell.lower()
    if cell not in found:
        raise MeasureError(f"no subcircuit {cell} in the netlist")
    walk(cell, prefix, {port: port for port in found[cell][0]})
    return linked


# Model output

def parse_transfer(text, offsets):
    """Squared transfers at each offset, and the crossover and margin, from the
    model's transfer call."""
    rows = []
    pattern = re.compile(r"offset (\S+) reference (\S+) current (\S+) ring (\S+)$")
    for line in text.splitlines():
        found = pattern.match(line.strip())
        if found:
            try:
                rows.append([float(word) for word in found.groups()])
            except ValueError:
                raise MeasureError(f"cannot read the model line '{line}'") from None
    printed = model_program.figures(text)
    figures = {}
    for name in ("crossover_hz", "phase_margin_deg"):
        if name not in printed:
            raise MeasureError(f"the model printed no {name}")
        figures[name] = printed[name]
    offsets = np.asarray(offsets, dtype=float)
    if len(rows) != len(offsets):
        raise MeasureError(f"the model printed {len(rows)} offsets, not {len(offsets)}")
    table = np.array(rows)
    if np.any(np.abs(table[:, 0] / offsets - 1) > 1e-6):
        raise MeasureError("the model's offsets are not the ones asked for")
    if not np.all(np.isfinite(table)) or np.any(table[:, 1:] <= 0):
        raise MeasureError("the model printed a transfer that is not positive and finite")
    return {"reference": table[:, 1], "current": table[:, 2], "ring": table[:, 3], **figures}


def run_model(params_path, band, vlock, offsets):
    arguments = ["transfer", params_path, RATIO_CODE, band, f"{vlock:.6f}"] + [f"{f:.9e}" for f in offsets]
    text = model_program.call(arguments, Path(params_path).parent / "model_transfer.log")
    for line in text.splitlines():
        if line.startswith("transfer "):
            log(line)
    return parse_transfer(text, offsets)


# Simulation

class Jitter:
    def __init__(self):
        self.measure = blocks.Blocks()
        self.vdd = self.measure.vdd
        self.corner = os.environ.get("SIGNOFF_CORNER", "unknown")
        self.temp = float(os.environ["SIGNOFF_TEMP"])

    def noise(self, name, body, states):
        """Current noise in A^2/Hz into the held vctrl for each (state, alter lines),
        and the operating current of each state."""
        lines = [body, "hsense sense 0 vhold 1"]
        control = []
        for index, (state, alters) in enumerate(states):
            control += alters + ["op", f"print i(vhold) > {name}_{state}.op",
                                 f"noise v(sense) vhold {NOISE_SWEEP}",
                                 f"setplot noise{2 * index + 1}",
                                 f"wrdata {name}_{state}.dat onoise_spectrum"]
        self.measure.run(name, "\n".join(lines), "\n".join(control))
        found = {}
        for state, _ in states:
            frequency, (density,) = self.measure.read(f"{name}_{state}.dat", ["onoise_spectrum"],
                                                      scale="frequency")
            current = self.op_current(self.measure.folder / f"{name}_{state}.op")
            found[state] = (frequency, density ** 2, current)
        return found

    @staticmethod
    def op_current(path):
        try:
            text = Path(path).read_text()
        except OSError as err:
            raise MeasureError(f"cannot read {path}: {err}") from None
        return spice.printed(text, ["i(vhold)"])["i(vhold)"]

    def pump_noise(self, vlock):
        """Noise current of the pump with its bias into vctrl, on (UP and DN both on,
        as in the reset overlap) and idle, and the UP current through the same probe."""
        body = self.measure.pump_deck().replace("vhold vctrl 0 0.9", f"vhold vctrl 0 dc {vlock:.6f} ac 1")
        if f"vhold vctrl 0 dc {vlock:.6f}" not in body:
            raise MeasureError("the pump deck no longer holds vctrl with vhold")

        def state(up, down):
            return [f"alter vup dc = {up * self.vdd}", f"alter vdn dc = {down * self.vdd}",
                    f"alter vpen dc = {self.vdd}", "alter vpre dc = 0"]

        log(f"pump noise at {vlock:.4f} V, on and idle")
        return self.noise("pump_noise", body, [("on", state(1, 1)), ("idle", state(0, 0)), ("up", state(1, 0))])

    def filter_noise(self, vlock):
        body = "\n".join([self.measure.supplies(), f"vhold vctrl 0 dc {vlock:.6f} ac 1", *self.measure.filter_alone()])
        log("filter noise")
        return self.noise("filter_noise", body, [("held", [])])["held"]

    def run_waves(self, name, body, run, vectors):
        """Run a transient and read the vectors, a few to a file."""
        chunks = [vectors[k:k + VECTORS_A_FILE] for k in range(0, len(vectors), VECTORS_A_FILE)]
        control = list(run) + [f"wrdata {name}_{k}.dat " + " ".join(f"v({v})" for v in chunk)
                               for k, chunk in enumerate(chunks)]
        self.measure.run(name, body, "\n".join(control))
        time = None
        waves = {}
        for k, chunk in enumerate(chunks):
            found, values = self.measure.read(f"{name}_{k}.dat", [f"v({v})" for v in chunk])
            if time is None:
                time = found
            elif len(found) != len(time) or np.any(found != time):
                raise MeasureError(f"the tables of {name} have different time points")
            waves.update(zip(chunk, values))
        return time, waves

    def path(self, label, time, waves, linked, output, start, stop):
        found = causal_nodes(time, waves, linked, output, start, stop, self.measure.level)
        sigma = path_sigma(list(found.values()), self.temp)
        slowest = min(found, key=found.get)
        log(f"{label}: {len(found)} nets set the edge, slowest {slowest} at {found[slowest] / 1e9:.2f} V/ns, "
            f"bound {sigma * 1e12:.3f} ps")
        return sigma

    def output_paths(self, band, vlock, netlist):
        """Bounds of div2 (ck to ck2) and outbuf (ck to outp) with the ring at its locked point."""
        step = 1 / (TARGET_HZ * PATH_STEPS)
        stop = blocks.RING_SETTLE + PATH_CYCLES / TARGET_HZ
        body = self.measure.ring_deck(band)
        for card in ("xdiv2 ck en ck2 vdd vss div2", "xbuf ck en oe outp outn vdd vss outbuf"):
            if card not in body:
                raise MeasureError(f"the ring deck no longer holds '{card}'")
        run = [f"alter vctrl dc = {vlock:.6f}", f"tran {step:.5g} {stop:.5g} 0 {step:.5g}"]
        vectors = ["ck", "ck2", "outp", "outn"] + internal_nets(netlist, "div2", "xdiv2.") \
            + internal_nets(netlist, "outbuf", "xbuf.")
        log(f"ring, div2 and outbuf in band {band} at {vlock:.4f} V")
        time, waves = self.run_waves("output_paths", body, run, vectors)
        level = self.measure.level
        settled = blocks.RING_SETTLE + 2 / TARGET_HZ
        window = 2 / TARGET_HZ

        # ck to ck2 through div2
        ck2 = edge_after(time, waves["ck2"], level, settled)
        div2 = {name: wave for name, wave in waves.items() if name != "ck"}
        div2_sigma = self.path("div2", time, div2, links(netlist, "div2", "xdiv2."), "ck2", ck2 - window, ck2)

        # ck to outp through outbuf
        outp = edge_after(time, waves["outp"], level, settled)
        buffer = {name: wave for name, wave in waves.items() if name in ("outp", "outn") or name.startswith("xbuf.")}
        out_sigma = self.path("outbuf", time, buffer, links(netlist, "outbuf", "xbuf."), "outp", outp - window, outp)
        return div2_sigma, out_sigma

    def divider_path(self, netlist):
        """Bound of divn from ck2 to fb, at N = 24."""
        ring_period = 1 / TARGET_HZ
        enrise = blocks.DIV_LOW_CYCLES * ring_period
        stop = enrise + 1.3 * blocks.REF_PERIOD
        step = ring_period / PATH_STEPS
        body = self.measure.divider_deck()
        if "xdivn ck2 en r0 r1 r2 fb early late vdd vss divn" not in body:
            raise MeasureError("the divider deck no longer holds divn as the bench expects")
        run = [f"alterparam per = {ring_period:.6g}", f"alterparam enrise = {enrise:.6g}", "reset",
               *[f"alter vr{k} dc = {self.vdd if RATIO_CODE >> k & 1 else 0}" for k in range(3)],
               f"tran {step:.5g} {stop:.6g} 0 {step:.5g}"]
        vectors = ["ck2", "fb", "early", "late"] + internal_nets(netlist, "divn", "xdivn.")
        log(f"divn at ratio code {RATIO_CODE}")
        time, waves = self.run_waves("divider_path", body, run, vectors)

        # Skip the first fb edge, which the count's start sets and not ck2
        first = edge_after(time, waves["fb"], self.measure.level, enrise)
        fb = edge_after(time, waves["fb"], self.measure.level, first + blocks.REF_PERIOD / 2)
        divn = {name: wave for name, wave in waves.items() if name != "ck2"}
        return self.path("divn", time, divn, links(netlist, "divn", "xdivn."), "fb", fb - 4 * ring_period, fb)

    def detector_paths(self, vlock, netlist):
        """Bounds of the detector from ref to up and from fb to dn, with fb lagging so
        that the two paths switch apart."""
        first = blocks.PFD_FIRST_EDGE
        second = first + blocks.REF_PERIOD
        ref_edges = [first, second]
        fb_edges = [first, second + PATH_LAG]
        body = self.measure.detector_deck(ref_edges, fb_edges, 1.0, [(0.0, vlock)], ref_edges + fb_edges)
        if "xpfd ref fb limit upreq dnreq up upb dn dnb vdd_pfd vss pfd" not in body:
            raise MeasureError("the detector deck no longer holds pfd as the bench expects")
        stop = second + PATH_LAG + 3e-9
        run = [f"tran 5p {stop:.6g} 0 {blocks.PFD_MAX_STEP:.4g}"]
        ports = ["ref", "fb", "limit", "up", "upb", "dn", "dnb", "upreq", "dnreq"]
        vectors = ports + internal_nets(netlist, "pfd", "xpfd.")
        log("detector paths")
        time, waves = self.run_waves("detector_paths", body, run, vectors)
        level = self.measure.level
        nets = {name: wave for name, wave in waves.items() if name not in ("ref", "fb", "limit")}
        linked = links(netlist, "pfd", "xpfd.")
        ref = edge_after(time, waves["ref"], level, second - blocks.PFD_LEAD)
        up = edge_after(time, waves["up"], level, ref)
        fb = edge_after(time, waves["fb"], level, second + PATH_LAG / 2)
        down = edge_after(time, waves["dn"], level, fb)
        return (self.path("ref to up", time, nets, linked, "up", ref, up),
                self.path("fb to dn", time, nets, linked, "dn", fb, down))


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def write_sources(path, offsets, spectra):
    """Phase noise of each source and the total in dBc/Hz at each offset."""
    names = list(spectra)
    lines = [",".join(["offset_hz"] + names)]
    levels = {name: dbc(spectra[name]) for name in names}
    for k, offset in enumerate(offsets):
        lines.append(",".join([f"{offset:.6e}"] + [f"{levels[name][k]:.3f}" for name in names]))
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    bench = Jitter()
    measure = bench.measure
    offsets = offset_grid()
    printed = {}

    def figure(name, value, digits):
        if name in printed:
            raise MeasureError(f"the figure {name} would be printed twice")
        if not math.isfinite(value):
            raise MeasureError(f"the figure {name} is {value}")
        printed[name] = value
        print(f"{name} = {value:.{digits}f}", flush=True)

    log(f"corner {bench.corner} at {bench.vdd} V and {bench.temp:g} C, N = {DIVIDE}")

    # Find the locked point
    point = ring_noise.locked_point(measure, TARGET_HZ)
    band, vlock, gain = point["band"], point["vctrl"], point["gain_hz_per_v"]
    log(f"band {band} locks at {vlock:.4f} V with {gain / 1e9:.4f} GHz/V, "
        f"found in {point.get('cpu_s', math.nan):.1f} s of CPU")
    figure("locked_band", band, 0)
    figure("vctrl_lock_v", vlock, 4)
    figure("kvco_ghz_per_v", gain / 1e9, 4)

    # Measure the loop's blocks at the lock voltage
    filter_rc = measure.lpf()
    pump = measure.pump([vlock])

    # Add the locked cycle at vlock, which completes the model's pump group
    detector = measure.detector(DETECTOR_ERRORS, cycle_voltages=[vlock], hold_volts=vlock, missing_edge=False)
    fraction = duty(detector["reset"])
    log(f"filter {filter_rc[0]:.0f} ohm, {filter_rc[1] * 1e12:.2f} pF, {filter_rc[2] * 1e12:.3f} pF; "
        f"pump {pump['up'][0] * 1e6:.2f} uA up, {pump['dn'][0] * 1e6:.2f} uA down; "
        f"reset pulse {detector['reset'] * 1e12:.1f} ps")
    figure("pump_up_ua", pump["up"][0] * 1e6, 3)
    figure("pump_dn_ua", pump["dn"][0] * 1e6, 3)
    figure("reset_pulse_ps", detector["reset"] * 1e12, 2)
    figure("pump_duty_pct", fraction * 100, 4)

    # Take the detector's gain about the locked static phase and the ring's lag from vctrl
    static, slope = measure.detector_gain(vlock, blocks.locked_gain(detector["phase"], detector["charge"])[0])
    figure("static_phase_ps", static * 1e12, 2)
    figure("detector_slope_ua", slope * 1e6, 2)
    response = measure.ring_response(band, vlock)
    figure("ring_lag_ns", response["lag_s"] * 1e9, 4)

    # Write the parameters and ask the model for the transfers
    volts = [vlock - RING_TABLE_SPAN, vlock, vlock + RING_TABLE_SPAN]
    table = [point["frequency_hz"] + gain * (v - vlock) for v in volts]
    params = blocks.parameters(bench.corner, bench.vdd, bench.temp, ring={band: table}, ring_voltages=volts,
                               pump=pump, pump_voltages=[vlock], detector=detector, lpf=filter_rc,
                               ring_lag=response["lag_s"], gain={"vctrl": [vlock], "slope": [slope],
                                                                 "static": [static]})
    params_path = measure.folder / "jitter_params.txt"
    write_params(params_path, params, "bench/jitter.py")
    transfer = run_model(params_path, band, vlock, offsets)
    figure("crossover_mhz", transfer["crossover_hz"] / 1e6, 3)
    figure("phase_margin_deg", transfer["phase_margin_deg"], 2)

    # Ring
    ring = ring_noise.ring_phase_noise(measure, band, vlock, offsets)
    log(f"ring phase noise took {ring.get('cpu_s', math.nan):.1f} s of CPU")
    s_ring = loglog(offsets, ring["offsets_hz"], ring["s_phi"], "ring")
    for name, value in ring.get("figures", {}).items():
        figure(name, float(value), 4)

    # Pump and its bias, weighted by the locked duty
    pump_states = bench.pump_noise(vlock)
    probed = pump_states["up"][2]
    if abs(probed / pump["up"][0] - 1) > PROBE_TOLERANCE:
        raise MeasureError(f"the probe reads {probed * 1e6:.3f} uA of UP current where the pump sweep "
                           f"gives {pump['up'][0] * 1e6:.3f} uA")
    on = loglog(offsets, *pump_states["on"][:2], "pump on")
    idle = loglog(offsets, *pump_states["idle"][:2], "pump idle")
    s_pump = duty_weighted(on, idle, fraction) * transfer["current"]

    # Filter resistor, checked against 4kT/R
    frequency, filter_current, _ = bench.filter_noise(vlock)
    resistance, c1, _ = filter_rc
    omega = 2 * math.pi * frequency
    hand = 4 * BOLTZMANN * (bench.temp + 273.15) * resistance / (resistance ** 2 + 1 / (omega * c1) ** 2)
    ratio = float(np.median(filter_current / hand))
    log(f"filter noise is {ratio:.4f} of 4kT/R through C1")
    figure("filter_noise_ratio", ratio, 4)
    if abs(ratio - 1) > FILTER_NOISE_TOLERANCE:
        raise MeasureError(f"the filter's .noise is {ratio:.3f} of 4kT/R, so the kit resistor's noise is not "
                           "what the estimate assumes")
    s_filter = loglog(offsets, frequency, filter_current, "filter") * transfer["current"]

    # Bound the detector, dividers and output buffer
    netlist = measure.netlist.read_text()
    div2_sigma, out_sigma = bench.output_paths(band, vlock, netlist)
    divn_sigma = bench.divider_path(netlist)
    ref_sigma, fb_sigma = bench.detector_paths(vlock, netlist)
    reference_sigma = math.sqrt(div2_sigma ** 2 + divn_sigma ** 2 + ref_sigma ** 2 + fb_sigma ** 2)
    figure("detector_dividers_edge_ps", reference_sigma * 1e12, 4)
    figure("outbuf_edge_ps", out_sigma * 1e12, 4)
    reference_phase = (2 * math.pi * FREF) ** 2 * timing_psd(reference_sigma, FREF)
    s_detector = reference_phase * transfer["reference"]
    s_outbuf = np.full(len(offsets), (2 * math.pi * TARGET_HZ) ** 2 * timing_psd(out_sigma, TARGET_HZ))

    # Integrate each source
    spectra = {"ring": s_ring * transfer["ring"], "pump_bias": s_pump, "filter": s_filter,
               "detector_dividers": s_detector, "outbuf": s_outbuf}
    for name, values in spectra.items():
        check_psd(name, offsets, values)
    parts = {name: rms_ps(offsets, values) for name, values in spectra.items()}
    total, ring_share = shares(parts)
    spectra["total"] = sum(spectra[name] for name in SOURCES)
    write_sources(measure.folder / "jitter_sources.csv", offsets, spectra)
    for name in SOURCES:
        log(f"{name}: {parts[name]:.3f} ps, {100 * parts[name] ** 2 / total ** 2:.1f}% of the variance")
        figure(f"{name}_ps", parts[name], 4)
    log(f"the largest share is {largest(parts)}")
    figure("ring_share_pct", ring_share, 2)
    figure("rj_rms_ps", total, 4)
    print(f"bench_cpu_s = {cpu_seconds():.1f}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, OSError, KeyError, ValueError) as err:
        print(f"jitter: {err}", file=sys.stderr)
        print(f"bench_cpu_s = {cpu_seconds():.1f}")
        sys.exit(1)
