"""Start-up from a ramping supply"""

import os
import resource
import re
import sys
from pathlib import Path

import numpy as np

from benchlib import MeasureError, spice, wrdata

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "ip" / "txpll.spice"
VCO = ROOT / "ip" / "vco.spice"


StartupError = MeasureError


# Supply ramps, each starting from 0 V after RAMP_START
RAMP_START = 10e-9
FAST_RAMP = 1e-6
SLOW_RAMP = 20e-6

# Run lengths after the end of each ramp
EVERY_BLOCK_AFTER = 1e-6
BIAS_AFTER = 3.2e-6

# Largest time steps. 25 ps leaves 27 or more steps in a ring cycle up to 1.5 GHz,
# enough for the divider's and the outputs' edges, as no frequency is measured
# here. The bias blocks alone settle over hundreds of nanoseconds.
EVERY_BLOCK_STEP = 25e-12
FAST_BIAS_STEP = 1e-9
SLOW_BIAS_STEP = 5e-9

# Trap makes the current in iref's series source alternate by a few percent from
# step to step while the bias settles, so the bias runs integrate with gear.
BIAS_METHOD = "gear"

# Figures
SETTLE_BAND = 0.02
VMID_AFTER = 3e-6
VMID_WINDOW = 100e-9
POWERUP_COUNT = 128
START_SHARE = 0.5

# An edge leaves the band between EDGE_LOW and EDGE_HIGH of the supply of the
# moment. Outputs are read only once the supply reaches EDGE_SUPPLY, because
# below it neither the outbuf nor the serializer's input switches.
EDGE_LOW = 0.3
EDGE_HIGH = 0.7
EDGE_SUPPLY = 0.5

# Controller outputs at reset
RATIO_CODE = 4
BAND_CODE = 8

EVERY_BLOCK_VECTORS = ["v(vdd)", "v(fb)", "v(outp)", "v(outn)", "v(ck)", "v(vctrl)", "v(vmid)"]
BIAS_VECTORS = ["v(vdd)", "i(viref)", "i(vifloor)", "i(vcopy)", "v(vctrl)", "v(vmid)"]
FINAL_NAMES = ["iref", "ifloor", "icopy", "vctrl", "vmid"]


def log(text):
    print(f"startup: {text}", file=sys.stderr, flush=True)


# Running and reading

def simulate(folder, name, text):
    """Run the deck as NAME.sp in folder and return its CPU seconds."""
    _, spent = spice.run(folder, name, text)
    log(f"{name} took {spent:.1f} s of CPU")
    return spent


def read_table(path, vectors):
    """Time and the named vectors of a wrdata table."""
    table = wrdata.read(path, vectors)
    return table["time"], [table[name] for name in vectors]


def read_printed(path, names):
    """Values of `print` lines (name = value) in an ngspice log, each exactly once."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as err:
        raise StartupError(f"cannot read {path}: {err}") from None
    return spice.printed(text, names)


# Measurements

def check_wave(time, *values):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise StartupError("a waveform needs two or more time points")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise StartupError("a waveform's time is not finite and rising")
    checked = []
    for value in values:
        value = np.asarray(value, dtype=float)
        if value.shape != time.shape:
            raise StartupError(f"a vector holds {value.size} points against {time.size} times")
        if not np.all(np.isfinite(value)):
            raise StartupError("a vector holds a value that is not finite")
        checked.append(value)
    return time, checked


def settle_time(time, value, final, since, band=SETTLE_BAND):
    """Latest time, counted from `since`, after which value stays within band of final.

    The figure is negative when the value was already inside the band before
    `since`. A value outside the band at the end of the record has not settled,
    and fails.
    """
    time, (value,) = check_wave(time, value)
    if not final > 0:
        raise StartupError(f"the final value {final:g} is not positive")
    if time[0] > since or time[-1] <= since:
        raise StartupError(f"the record does not span {since * 1e6:.3f} us")
    outside = np.abs(value - final) > band * final
    if outside[-1]:
        raise StartupError(f"the value ends at {value[-1]:.4g}, outside {band * 100:g}% of {final:.4g}")
    if not outside.any():
        return float(time[0] - since)
    last = int(np.nonzero(outside)[0][-1])

    # Interpolate to the band's edge between the last sample outside and the next
    edge = final + np.sign(value[last] - final) * band * final
    share = (edge - value[last]) / (value[last + 1] - value[last])
    return float(time[last] + share * (time[last + 1] - time[last]) - since)


def reach(time, value, supply, level):
    """Time and supply of the first moment that value reaches level."""
    time, (value, supply) = check_wave(time, value, supply)
    above = np.nonzero(value >= level)[0]
    if len(above) == 0:
        raise StartupError(f"the value never reaches {level:.4g}")
    k = int(above[0])
    if k == 0:
        return float(time[0]), float(supply[0])
    share = (level - value[k - 1]) / (value[k] - value[k - 1])
    return (float(time[k - 1] + share * (time[k] - time[k - 1])),
            float(supply[k - 1] + share * (supply[k] - supply[k - 1])))


def largest_gap(time, first, second, start, stop):
    """Largest |first - second| over start..stop, both ends included."""
    time, (first, second) = check_wave(time, first, second)
    if not stop > start:
        raise StartupError("the window is empty")
    if time[0] > start or time[-1] < stop:
        raise StartupError(f"the record does not cover {start * 1e6:.3f} to {stop * 1e6:.3f} us")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    gap = np.interp(points, time, first) - np.interp(points, time, second)
    return float(np.max(np.abs(gap)))


def edges(time, value, supply, low=EDGE_LOW, high=EDGE_HIGH, least=EDGE_SUPPLY):
    """(time, rising) of every edge of value, with hysteresis between low and high
    times the supply of the moment, read while the supply is at `least` or more.

    The first level that the value takes is its starting state and no edge. An
    edge is timed where it crosses the far threshold.
    """
    time, (value, supply) = check_wave(time, value, supply)
    if not 0 < low < high < 1:
        raise StartupError("the thresholds must rise between 0 and 1")
    powered = supply >= least
    if not powered.any():
        raise StartupError(f"the supply never reaches {least:g} V")
    ratio = np.where(powered, value / np.where(powered, supply, 1.0), 0.5)
    state = None
    found = []
    for k in np.nonzero(powered)[0]:
        if ratio[k] > high:
            level, threshold = True, high
        elif ratio[k] < low:
            level, threshold = False, low
        else:
            continue
        if state is not None and level != state:
            t = time[k]
            if k > 0 and powered[k - 1]:
                share = (threshold - ratio[k - 1]) / (ratio[k] - ratio[k - 1])
                t = time[k - 1] + share * (time[k] - time[k - 1])
            found.append((float(t), level))
        state = level
    return found


def pair_edges(time, first, second, supply, low=EDGE_LOW, high=EDGE_HIGH, least=EDGE_SUPPLY):
    """Moment that a differential pair is first driven apart, and the edges of each
    output from then on.

    Until one output is above high and the other below low, both sit at one common
    level that holds no state, so nothing before that moment is an edge.
    """
    time, (first, second, supply) = check_wave(time, first, second, supply)
    powered = supply >= least
    if not powered.any():
        raise StartupError(f"the supply never reaches {least:g} V")
    level = np.where(powered, supply, 1.0)
    one, two = first / level, second / level
    apart = powered & (((one > high) & (two < low)) | ((one < low) & (two > high)))
    if not apart.any():
        raise StartupError("the outputs are never driven apart")
    k = int(np.nonzero(apart)[0][0])
    return (float(time[k]), edges(time[k:], first[k:], supply[k:], low, high, least),
            edges(time[k:], second[k:], supply[k:], low, high, least))


def first_period(time, fb, supply, since):
    """Start, counted from `since`, and length of the first whole fb period after `since`."""
    rises = [t for t, rising in edges(time, fb, supply) if rising and t > since]
    if len(rises) < 2:
        raise StartupError(f"fb has {len(rises)} rising edges after {since * 1e6:.3f} us, "
                           f"a whole period needs two")
    return rises[0] - since, rises[1] - rises[0]


def count_end(rises, count, period):
    """Time of the count-th rising edge, carried on at period past the last one recorded."""
    if count < 1 or not period > 0:
        raise StartupError("the count and the period must be positive")
    if len(rises) == 0:
        raise StartupError("no rising edge to count from")
    if len(rises) >= count:
        return float(rises[count - 1])
    return float(rises[-1] + (count - len(rises)) * period)


def ring_cycles(time, ck, supply, start, stop):
    """Rising ck edges in start < t <= stop."""
    rises = [t for t, rising in edges(time, ck, supply) if rising]
    return sum(1 for t in rises if start < t <= stop)


def worst(figures):
    """Name and value of the largest of {name: value}."""
    if not figures:
        raise StartupError("no figure to pick from")
    for name, value in figures.items():
        if not np.isfinite(value):
            raise StartupError(f"{name} is not finite")
    name = max(figures, key=lambda key: figures[key])
    return name, figures[name]


# Netlist text

def cards(text):
    """Lines of a netlist with continuation lines joined, comments and blank lines dropped."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not joined:
                raise StartupError("the netlist starts with a continuation line")
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    return joined


def subckt_body(text, name):
    """Body cards of one subcircuit definition."""
    found = cards(text)
    starts = [k for k, card in enumerate(found) if re.match(rf"\.subckt\s+{name}(\s|$)", card, re.I)]
    if len(starts) != 1:
        raise StartupError(f"found {len(starts)} definitions of {name}")
    end = next((k for k in range(starts[0] + 1, len(found)) if re.match(r"\.ends\b", found[k], re.I)), None)
    if end is None:
        raise StartupError(f"{name} has no .ends")
    return found[starts[0] + 1:end]


def top_without_detector(text):
    """Cards of the txpll top with its detector instance left out."""
    body = subckt_body(text, "txpll")
    detector = [card for card in body if card.split()[0][0].lower() == "x" and card.split()[-1].lower() == "pfd"]
    if len(detector) != 1:
        raise StartupError(f"the top holds {len(detector)} detector instances, not one")
    return [card for card in body if card not in detector]


def floor_copy(text):
    """The ring's floor diode, gate filter and floor copy, with the copy's drain on fcopy."""
    body = subckt_body(text, "vco")
    wanted = {"xmfd": None, "xrfl": None, "xcfl": None, "xmbf": None}
    for card in body:
        name = card.split()[0].lower()
        if name in wanted:
            if wanted[name] is not None:
                raise StartupError(f"the ring holds {name} twice")
            wanted[name] = card
    missing = [name for name, card in wanted.items() if card is None]
    if missing:
        raise StartupError(f"the ring holds no {' '.join(missing)}")
    copy = wanted["xmbf"].split()
    if copy[1].lower() != "vbi" or copy[2].lower() != "floorgate":
        raise StartupError(f"the floor copy is not wired as expected: {wanted['xmbf']}")
    copy[1] = "fcopy"
    wanted["xmbf"] = " ".join(copy)
    return [wanted[name] for name in ("xmfd", "xrfl", "xcfl", "xmbf")]


def wire_loads(text, nets):
    """The top's wire load capacitors on the named nets."""
    found = [card for card in subckt_body(text, "txpll")
             if card.split()[0].lower().startswith("cw_") and card.split()[1].lower() in nets]
    if len({card.split()[1].lower() for card in found}) != len(nets):
        raise StartupError("the top has no wire load on some of " + " ".join(sorted(nets)))
    return found


# Decks

def supply(vdd, ramp):
    if ramp is None:
        return f"vsup vdd 0 {vdd:.6g}"
    return f"vsup vdd 0 pwl(0 0 {RAMP_START:.6g} 0 {RAMP_START + ramp:.6g} {vdd:.6g})"


def held_outputs(ring=True):
    """en tied to the supply and the controller's outputs at reset: preset high,
    pump idle, and with the ring band 1000, the reset ratio and oe low."""
    lines = ["ven en vdd 0", "vpreset preset vdd 0", "vpresetb presetb vss 0", "vpump_en pump_en vss 0",
             "vup up vss 0", "vupb upb vdd 0", "vdn dn vss 0", "vdnb dnb vdd 0"]
    if ring:
        lines += ["voe oe vss 0"]
        lines += [f"vb{k} b{k} {'vdd' if BAND_CODE >> k & 1 else 'vss'} 0" for k in range(4)]
        lines += [f"vr{k} r{k} {'vdd' if RATIO_CODE >> k & 1 else 'vss'} 0" for k in range(3)]
    return lines


def deck(name, header, netlist, body, control, method="trap"):
    return "\n".join([f"* {name}, written by bench/startup.py",
                      f".include {header}",
                      f".include {netlist}",
                      *body,
                      f".options method={method}",
                      ".control",
                      "set num_threads=1",
                      "set wr_singlescale",
                      "set wr_vecnames",
                      "option numdgt=10",
                      *control,
                      ".endc",
                      ".end",
                      ""])


def every_block_body(vdd, top_text):
    """Every block but the detector, joined as in the top, the detector's outputs held idle."""
    return [supply(vdd, FAST_RAMP), "vvss vss 0 0",
            *held_outputs(),
            *top_without_detector(top_text),
            "cloadp outp vss 100f", "cloadn outn vss 100f"]


def bias_body(vdd, ramp, top_text, vco_text):
    """Bias blocks, pump and filter, ifloor into a copy of the ring's floor input."""
    return [supply(vdd, ramp), "vvss vss 0 0",
            *held_outputs(ring=False),
            "xbias en iref ifloor vmid vdd vss cgmbias",
            "viref iref iref_in 0",
            "xcpbias en iref_in biasp biasn vdd vss cpbias",
            "xcp up upb dn dnb pump_en preset presetb biasp biasn vmid vctrl vdd vss cpump",
            "xlpf vctrl preset presetb vmid vdd vss lpf",
            "vifloor ifloor ifloor_in 0",
            *[re.sub(r"\bifloor\b", "ifloor_in", card) for card in floor_copy(vco_text)],
            "vcopy vdd fcopy 0",
            *wire_loads(top_text, {"vctrl", "vmid", "biasp", "biasn", "iref", "ifloor"})]


# Bench

class Startup:
    def __init__(self):
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.corner = os.environ.get("SIGNOFF_CORNER", "unknown")
        self.top_text = TOP.read_text()
        self.vco_text = VCO.read_text()
        self.cpu = {}

    def run(self, name, body, control, method="trap"):
        text = deck(name, self.header, self.netlist, body, control, method)
        self.cpu[name] = simulate(self.folder, name, text)

    def final(self):
        """Bias currents, vctrl and vmid at the operating point of the full supply."""
        body = bias_body(self.vdd, None, self.top_text, self.vco_text)
        prints = ["op", "print i(viref) i(vifloor) i(vcopy) v(vctrl) v(vmid)"]
        self.run("startup_final", body, prints)
        names = ["i(viref)", "i(vifloor)", "i(vcopy)", "v(vctrl)", "v(vmid)"]
        found = read_printed(self.folder / "startup_final.log", names)
        return dict(zip(FINAL_NAMES, (found[name] for name in names)))

    def bias_run(self, name, ramp, step):
        end = RAMP_START + ramp
        stop = end + BIAS_AFTER
        body = bias_body(self.vdd, ramp, self.top_text, self.vco_text)
        control = ["save " + " ".join(BIAS_VECTORS),
                   f"tran {step / 10:.4g} {stop:.6g} 0 {step:.4g}",
                   f"wrdata {name}.dat " + " ".join(BIAS_VECTORS)]
        log(f"{name}: bias blocks, pump and filter, supply ramped in {ramp * 1e6:g} us, "
            f"run to {stop * 1e6:.2f} us")
        self.run(name, body, control, BIAS_METHOD)
        time, waves = read_table(self.folder / f"{name}.dat", BIAS_VECTORS)
        return end, time, dict(zip(BIAS_VECTORS, waves))

    def every_block(self):
        end = RAMP_START + FAST_RAMP
        stop = end + EVERY_BLOCK_AFTER
        control = ["save " + " ".join(EVERY_BLOCK_VECTORS),
                   f"tran {EVERY_BLOCK_STEP / 5:.4g} {stop:.6g} 0 {EVERY_BLOCK_STEP:.4g}",
                   "wrdata startup_every.dat " + " ".join(EVERY_BLOCK_VECTORS)]
        log(f"startup_every: every block but the detector, supply ramped in {FAST_RAMP * 1e6:g} us, "
            f"run to {stop * 1e6:.2f} us")
        self.run("startup_every", every_block_body(self.vdd, self.top_text), control)
        time, waves = read_table(self.folder / "startup_every.dat", EVERY_BLOCK_VECTORS)
        return end, time, dict(zip(EVERY_BLOCK_VECTORS, waves))


def bias_figures(end, time, waves, final):
    """Settling of iref, ifloor and the floor copy, and vctrl's distance from vmid and
    from the final vmid, of one bias run."""
    settle = {name: settle_time(time, waves[vector], final[name], end)
              for name, vector in (("iref", "i(viref)"), ("ifloor", "i(vifloor)"), ("icopy", "i(vcopy)"))}
    window = (end + VMID_AFTER, end + VMID_AFTER + VMID_WINDOW)
    gap = largest_gap(time, waves["v(vctrl)"], waves["v(vmid)"], *window)
    offset = largest_gap(time, waves["v(vctrl)"], np.full_like(time, final["vmid"]), *window)
    return settle, gap, offset


def bias_settle(runs):
    """Run and time after which iref and ifloor both stay settled, latest over the runs.

    A bias that is settled before the end of its ramp counts as zero.
    """
    name, value = worst({name: max(settle["iref"], settle["ifloor"]) for name, (settle, _) in runs.items()})
    return name, max(0.0, value)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    bench = Startup()
    log(f"corner {bench.corner} at {bench.vdd} V")

    # Final values at the full supply
    final = bench.final()
    log("final: iref {:.4f} uA, ifloor {:.4f} uA, floor copy {:.4f} uA, vctrl {:.4f} V, vmid {:.4f} V".format(
        final["iref"] * 1e6, final["ifloor"] * 1e6, final["icopy"] * 1e6, final["vctrl"], final["vmid"]))

    # Bias blocks through both ramps
    runs = {}
    offsets = {}
    for name, ramp, step in (("fast", FAST_RAMP, FAST_BIAS_STEP), ("slow", SLOW_RAMP, SLOW_BIAS_STEP)):
        end, time, waves = bench.bias_run(f"startup_{name}", ramp, step)
        settle, gap, offset = bias_figures(end, time, waves, final)
        log(f"{name} ramp: iref settles {settle['iref'] * 1e6:+.3f} us, ifloor {settle['ifloor'] * 1e6:+.3f} us "
            f"and the floor copy {settle['icopy'] * 1e6:+.3f} us after the ramp, "
            f"|vctrl - vmid| {gap * 1e3:.3f} mV and |vctrl - final vmid| {offset * 1e3:.3f} mV")
        runs[name] = (settle, gap)
        offsets[name] = offset
        print(f"bias_settle_{name}_us = {max(settle['iref'], settle['ifloor']) * 1e6:.4f}")
        for current, vector in (("core", "i(vifloor)"), ("iref", "i(viref)")):
            level = START_SHARE * final["ifloor" if current == "core" else "iref"]
            moment, volts = reach(time, waves[vector], waves["v(vdd)"], level)
            print(f"{current}_start_{name}_us = {(moment - end) * 1e6:.4f}")
            print(f"{current}_start_{name}_v = {volts:.4f}")
        print(f"vmid_error_{name}_mv = {gap * 1e3:.4f}")

    name, value = bias_settle(runs)
    log(f"the bias settles last after the {name} ramp")
    print(f"bias_settle_us = {value * 1e6:.4f}")
    name, value = worst({name: gap for name, (_, gap) in runs.items()})
    log(f"vctrl is furthest from vmid after the {name} ramp")
    print(f"vmid_error_mv = {value * 1e3:.4f}")
    print(f"vctrl_offset_mv = {worst(offsets)[1] * 1e3:.4f}")
    floor = runs["fast"][0]
    print(f"floor_settle_us = {floor['ifloor'] * 1e6:.4f}")
    print(f"floor_copy_settle_us = {floor['icopy'] * 1e6:.4f}")

    # Every block through the fast ramp
    end, time, waves = bench.every_block()
    supply_wave = waves["v(vdd)"]
    start, period = first_period(time, waves["v(fb)"], supply_wave, end)
    cycles = ring_cycles(time, waves["v(ck)"], supply_wave, end + start, end + start + period)
    log(f"first whole fb period starts {start * 1e9:.2f} ns after the ramp, lasts {period * 1e9:.3f} ns "
        f"and holds {cycles} ring cycles")
    apart, *found = pair_edges(time, waves["v(outp)"], waves["v(outn)"], supply_wave)
    log(f"outp and outn are driven apart {(apart - end) * 1e6:+.4f} us from the end of the ramp, "
        f"at {np.interp(apart, time, supply_wave):.3f} V")
    for vector, listed in zip(("v(outp)", "v(outn)"), found):
        log(f"{vector}: {len(listed)} edges" + "".join(f", {'rise' if rising else 'fall'} at {t * 1e6:.4f} us"
                                                       for t, rising in listed))
    count = sum(len(listed) for listed in found)
    print(f"fb_start_us = {start * 1e6:.4f}")
    print(f"fb_period_ns = {period * 1e9:.4f}")
    print(f"fb_cycles = {cycles}")
    print(f"powerup_wait_us = {(start + POWERUP_COUNT * period) * 1e6:.4f}")

    # Count from the first fb edge of the run, as a controller out of reset at power-on would
    rises = [t for t, rising in edges(time, waves["v(fb)"], supply_wave) if rising]
    earliest = count_end(rises, POWERUP_COUNT, period) - end
    log(f"fb first rises {(rises[0] - end) * 1e6:+.4f} us from the end of the ramp, "
        f"and its {POWERUP_COUNT}th rising edge comes {earliest * 1e6:.4f} us after it")
    print(f"fb_first_us = {(rises[0] - end) * 1e6:.4f}")
    print(f"powerup_earliest_us = {earliest * 1e6:.4f}")
    print(f"output_apart_us = {(apart - end) * 1e6:.4f}")
    print(f"output_apart_v = {np.interp(apart, time, supply_wave):.4f}")
    print(f"output_edges = {count}")

    for name, spent in bench.cpu.items():
        print(f"{name}_cpu_s = {spent:.1f}")
    print(f"bench_cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except StartupError as err:
        print(f"startup: {err}", file=sys.stderr)
        sys.exit(1)
