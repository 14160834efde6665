"""Supply power of the whole PLL in lock"""

import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402
import phase  # noqa: E402
from benchlib import waves, wrdata  # noqa: E402

TOP_NAME = "txpll"
POWER_NAME = "txpll_power"

FREF = loop.FREF
PERIOD = loop.PERIOD
FOUT = loop.N * FREF
FOUT_TOLERANCE = 0.01

# Averaging window in reference cycles from the first whole count
WINDOW_CYCLES = 25
TAIL = 1e-9

# Trap steps a ring cycle. An average of the supply current needs fewer than the
# kit's 50 for frequency, and 20 keeps the whole top within the bench's budget.
POWER_STEPS = int(os.environ.get("POWER_STEPS", "20"))

# Short run of the top with the pump off, for the ring's frequency and the reference driver.
# The ring's period wanders by about 0.1% from cycle to cycle with the dividers' load, so
# the frequency is a plain mean over the 14 cycles after the bias settles.
OPEN_STOP = 16e-9
OPEN_SKIP = 4e-9
PROBE = 2e-9

# The window must open in lock, so the first whole count must meet the
# reference edge within the specification's lock bound
START_TOLERANCE = 150e-12

# Controller outputs are driven by inverters the size of the kit's inv_1
INVERTER = ("sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
            "sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88")


class PowerError(Exception):
    pass


def log(text):
    print(f"power: {text}", flush=True)


# Netlist text

def cards(text):
    """Lines of a netlist with continuation lines joined and blank lines dropped."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not joined:
                raise PowerError("the netlist starts with a continuation line")
            joined[-1] += " " + line[1:].strip()
        elif line.strip():
            joined.append(line.rstrip())
    return joined


def subckt(text, name):
    """Ports and body cards of one subcircuit definition."""
    found = cards(text)
    starts = [k for k, card in enumerate(found) if re.match(rf"\.subckt\s+{name}(\s|$)", card, re.I)]
    if len(starts) != 1:
        raise PowerError(f"found {len(starts)} definitions of {name}")
    start = starts[0]
    end = next((k for k in range(start + 1, len(found)) if re.match(r"\.ends\b", found[k], re.I)), None)
    if end is None:
        raise PowerError(f"{name} has no .ends")
    body = found[start + 1:end]
    if any(re.match(r"\.subckt\b", card, re.I) for card in body):
        raise PowerError(f"{name} holds a nested subcircuit")
    return found[start].split()[2:], body


def supply_pins(text):
    """Position of the vdd port of every subcircuit in a netlist."""
    pins = {}
    for card in cards(text):
        words = card.split()
        if words[0].lower() == ".subckt" and len(words) > 2:
            ports = [port.lower() for port in words[2:]]
            if "vdd" in ports:
                pins[words[1].lower()] = ports.index("vdd")
    return pins


def instances(body):
    """(name, pins, subcircuit) of every subcircuit instance in a body."""
    found = []
    for card in body:
        words = card.split()
        if words[0][0].lower() == "x":
            if len(words) < 3 or "=" in words[-1]:
                raise PowerError(f"cannot read the instance '{card}'")
            found.append((words[0], words[1:-1], words[-1]))
    return found


def share_names(found):
    """Share name of each instance, its block's name unless the block is used twice."""
    blocks = [cell.lower() for _, _, cell in found]
    return [cell.lower() if blocks.count(cell.lower()) == 1 else name.lower()[1:]
            for name, _, cell in found]


def power_top(top_text, cells_text):
    """The top as txpll_power, each instance's supply pin on a port of its own.

    Returns the netlist text and the share names in port order. Anything else
    that the top ties to vdd stays on its vdd port, and gets the share name ties.
    """
    ports, body = subckt(top_text, TOP_NAME)
    if "vdd" not in [port.lower() for port in ports]:
        raise PowerError(f"{TOP_NAME} has no vdd port")
    pins = supply_pins(cells_text)
    found = instances(body)
    if not found:
        raise PowerError(f"{TOP_NAME} holds no instance")
    names = share_names(found)
    if "ties" in names:
        raise PowerError("a block named ties would hide the top's own supply")

    rewritten = {}
    for (name, nets, cell), share in zip(found, names):
        if cell.lower() not in pins:
            raise PowerError(f"{name}: no definition of {cell} with a vdd port")
        index = pins[cell.lower()]
        if index >= len(nets):
            raise PowerError(f"{name}: {len(nets)} pins, but {cell} has vdd at position {index + 1}")
        if nets[index].lower() != "vdd":
            raise PowerError(f"{name}: the supply pin is on {nets[index]}, not vdd")
        nets = list(nets)
        nets[index] = f"vdd_{share}"
        rewritten[name] = " ".join([name, *nets, cell])

    lines = [f"* {POWER_NAME}, written by bench/power.py from {TOP_NAME}",
             f".subckt {POWER_NAME} {' '.join(ports)}"]
    lines += [f"+ {' '.join(f'vdd_{share}' for share in names)}"]
    for card in body:
        words = card.split()
        lines.append(rewritten.get(words[0], card))
    lines += [f".ends {POWER_NAME}", ""]
    if any("vdd" in [word.lower() for word in line.split()[1:]] for line in lines[2:] if not line.startswith("*")):
        names.append("ties")
    return "\n".join(lines), names


# Measurements

def window_power(time, current, volts, begin, end):
    """Mean power delivered by a source of volts over [begin, end].

    ngspice gives a source's current into its positive terminal, so a source
    that supplies a block carries a negative current.
    """
    try:
        mean = phase.window_mean(np.asarray(time), np.asarray(current), begin, end)
    except phase.MeasureError as err:
        raise PowerError(str(err)) from None
    return -volts * mean


def output_frequency(time, value, level, begin, end):
    """Mean frequency from the rising crossings inside [begin, end]."""
    edges = waves.crossings(np.asarray(time), np.asarray(value), level)
    edges = edges[(edges >= begin) & (edges <= end)]
    if len(edges) < 3:
        raise PowerError(f"only {len(edges)} output edges between {begin * 1e9:.2f} and {end * 1e9:.2f} ns")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def check_frequency(found, target=FOUT, tolerance=FOUT_TOLERANCE):
    if not abs(found - target) <= tolerance * target:
        raise PowerError(f"the output ran at {found / 1e9:.5f} GHz, more than {tolerance * 100:g}% "
                         f"from {target / 1e9:g} GHz, so the loop was not in lock")


def check_start(error, tolerance=START_TOLERANCE):
    """Refuse a run whose dividers left the operating point in another state than the open run's."""
    if not abs(error) <= tolerance:
        raise PowerError(f"the first whole count came {error * 1e12:+.1f} ps from the reference edge, "
                         f"so the run did not start in lock")


def source_name(share):
    return f"vsup_{share}"


def measure(path, shares, volts, begin, end):
    """Power of each share, the total and the output frequency from one wrdata table."""
    vectors = [f"i({source_name(share)})" for share in shares] + ["v(outp)"]
    try:
        table = wrdata.read(path, vectors)
    except wrdata.WrdataError as err:
        raise PowerError(str(err)) from None
    time = table["time"]
    power = {share: window_power(time, table[f"i({source_name(share)})"], volts, begin, end)
             for share in shares}
    total = sum(power.values())
    if total <= 0:
        raise PowerError(f"the supplies delivered {total * 1e3:.4g} mW in all")
    fout = output_frequency(time, table["v(outp)"], volts / 2, begin, end)
    return power, total, fout


# Bench

class PowerBench(loop.Bench):
    """The loop bench's band search and first-count run, on the power top."""

    # Shorter ring runs suffice for the search, because the open run corrects the voltage
    OSC_STOP = "20n"
    OSC_SKIP = 8e-9

    def __init__(self):
        super().__init__()
        text, self.shares = power_top(self.top_file.read_text(), self.cells.read_text())
        self.top_file = self.folder / "power_top.spice"
        self.top_file.write_text(text)

    def inverter(self, name, source):
        """An inverter on the bench supply, driving name from a bench source of the given value."""
        pfet, nfet = INVERTER
        return [f"v{name} {name}_in 0 {source}",
                f"xinvp_{name} {name} {name}_in vbench vbench {pfet}",
                f"xinvn_{name} {name} {name}_in vss vss {nfet}"]

    def held(self, name, bit):
        return self.inverter(name, 0 if bit else self.vdd)

    # Same arguments as the loop bench's top, so that its first-count run uses this deck
    def top(self, band, volts, ref_delay, pump_en, cell="txpll"):
        ratio = [loop.RATIO_CODE >> k & 1 for k in range(3)]
        ports, _ = subckt(self.top_file.read_text(), POWER_NAME)
        top_supply = "vdd_ties" if "ties" in self.shares else "vbench"
        nets = [top_supply if port.lower() == "vdd" else port for port in ports]
        lines = [f"vbench vbench 0 {self.vdd}", "vss vss 0 0",
                 *[f"{source_name(share)} vdd_{share} 0 {self.vdd}" for share in self.shares]]

        # reference through a source resistance and a driver
        lines += [(f"vref refsrc 0 pulse(0 {self.vdd} {ref_delay} 200p 200p "
                   f"{PERIOD / 2 - 200e-12} {PERIOD})"),
                  "rref refsrc refin 1k",
                  "xdrv1 refmid refin vbench vbench sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
                  "xdrv2 refmid refin vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
                  "xdrv3 refclk refmid vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58",
                  "xdrv4 refclk refmid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58"]

        # controller and serializer outputs held through inverters
        for k in range(4):
            lines += self.held(f"b{k}", band >> k & 1)
        for k in range(3):
            lines += self.held(f"r{k}", ratio[k])
        for name, bit in (("en", 1), ("oe", 1), ("preset", 0), ("presetb", 1), ("limit", 1)):
            lines += self.held(name, bit)

        # pump_en rises 100 ps before the first whole count, after the inverter's delay
        if pump_en:
            lines += self.inverter("pump_en", f"pwl(0 {self.vdd} {pump_en - 150e-12} {self.vdd} {pump_en - 100e-12} 0)")
        else:
            lines += self.held("pump_en", 0)

        lines += ["* controller inputs and serializer loads",
                  "cl_upreq upreq 0 5f", "cl_dnreq dnreq 0 5f",
                  "cl_early early 0 5f", "cl_late late 0 5f", "cl_fb fb 0 5f",
                  "cl_outp outp 0 100f", "cl_outn outn 0 100f",
                  f"xdut {' '.join(nets)} {POWER_NAME}",
                  "* start from the locked control voltage with the detector idle",
                  f".ic v(xdut.vctrl)={volts:.5f} v(xdut.xlpf.nz)={volts:.5f} v(upreq)=0 v(dnreq)=0",
                  self.ring_start("xdut.xvco"),
                  ".save v(refclk) v(fb) v(outp) v(xdut.vctrl) v(xdut.ck) v(xdut.ck2) "
                  + " ".join(f"i({source_name(share)})" for share in self.shares)]
        return "\n".join(lines)

    def open_ring(self, band, volts, step):
        """Ring frequency of the power top with the pump off, and the reference driver's delay."""
        body = self.top(band, volts, PROBE, 0)
        control = "\n".join([f"tran {step:.4g} {OPEN_STOP:.4g} 0 {step:.4g}",
                             "wrdata power_open.dat v(xdut.ck) v(refclk)"])
        self.run("power_open", body, control)
        time, (ck, ref) = wrdata.columns(self.folder / "power_open.dat", ["v(xdut.ck)", "v(refclk)"])
        ring = phase.frequency(time, ck, self.vdd / 2, skip=OPEN_SKIP)
        ref_edges = waves.crossings(time, ref, self.vdd / 2)
        if len(ref_edges) < 1:
            raise PowerError("the reference driver gave no edge")
        driver = float(ref_edges[0]) - PROBE
        log(f"open run: ring {ring / 1e9:.5f} GHz at {volts:.4f} V, reference driver delay {driver * 1e12:.1f} ps")
        return ring, driver

    def locked(self, band, volts, first_edge, driver, step):
        """Run the top from the first whole count, the reference edge on it, and return the figures."""

        # run to the end of the window
        begin = first_edge
        end = begin + WINDOW_CYCLES * PERIOD
        tstop = end + TAIL
        body = self.top(band, volts, first_edge - driver, first_edge)
        vectors = [f"i({source_name(share)})" for share in self.shares] + ["v(outp)", "v(refclk)", "v(fb)",
                                                                            "v(xdut.vctrl)"]
        control = "\n".join(["set wr_singlescale", "set wr_vecnames", "option numdgt=10",
                             f"tran {step:.4g} {tstop:.6g} 0 {step:.4g}",
                             "wrdata power.dat " + " ".join(vectors)])
        log(f"locked run to {tstop * 1e9:.1f} ns at {step * 1e12:.2f} ps, "
            f"window {begin * 1e9:.2f} to {end * 1e9:.2f} ns")
        self.run("power", body, control)

        # average the supplies
        path = self.folder / "power.dat"
        power, total, fout = measure(path, self.shares, self.vdd, begin, end)

        # check that the window started in lock and stayed there
        table = wrdata.read(path, ["v(refclk)", "v(fb)", "v(xdut.vctrl)"])
        level = self.vdd / 2
        ref = waves.crossings(table["time"], table["v(refclk)"], level)
        fb = waves.crossings(table["time"], table["v(fb)"], level)
        ref = ref[(ref >= first_edge - PERIOD / 4) & (ref <= end)]
        errors = phase.phase_errors(ref, fb)
        if np.any(np.isnan(errors)):
            raise PowerError("a reference edge found no feedback edge, the loop slipped")
        check_start(errors[0])
        vctrl = [phase.window_mean(table["time"], table["v(xdut.vctrl)"], t, t + PERIOD) for t in (begin, end - PERIOD)]
        log(f"phase error {errors[0] * 1e12:.1f} ps at the start, {errors[-1] * 1e12:.1f} ps at the end, "
            f"largest {np.max(np.abs(errors)) * 1e12:.1f} ps over {len(errors)} reference edges")
        log(f"vctrl {vctrl[0]:.4f} V over the first window cycle, {vctrl[1]:.4f} V over the last")
        return power, total, fout


# Round before printing, so that a block that draws nothing reads 0.0000 and not -0.0000
def milliwatts(watts):
    return f"{round(watts * 1e3, 4) + 0.0:.4f}"


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    bench = PowerBench()
    step = 1 / (FOUT * POWER_STEPS)
    log(f"{bench.corner}, {len(bench.shares)} supplies: {', '.join(bench.shares)}; {POWER_STEPS} steps a ring cycle")

    # find the band and voltage
    band, volts, gain, _ = bench.find_band(FOUT)

    # correct the voltage on the power top at this step, then find its first whole count there
    ring, driver = bench.open_ring(band, volts, step)
    volts += (FOUT - ring) / gain
    first_edge = bench.first_count(band, volts, "power_start", step)

    # average over the window and check the frequency
    power, total, fout = bench.locked(band, volts, first_edge, driver, step)
    log(f"output at {fout / 1e9:.5f} GHz over the window")
    for share in bench.shares:
        log(f"{share}: {milliwatts(power[share])} mW, {power[share] / total * 100:.1f}%")
    print(f"band_code = {band}")
    print(f"vctrl_start_v = {volts:.4f}")
    print(f"fout_ghz = {fout / 1e9:.5f}")
    check_frequency(fout)
    for share in bench.shares:
        print(f"{share}_mw = {milliwatts(power[share])}")
    print(f"total_mw = {milliwatts(total)}")
    print(f"bench_cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (PowerError, phase.MeasureError, wrdata.WrdataError) as err:
        print(f"power: {err}", file=sys.stderr)
        print(f"bench_cpu_s = {cpu_seconds():.1f}")
        sys.exit(1)
