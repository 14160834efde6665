"""Closed-loop phase-step bench of the whole PLL"""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import phase  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["pfd", "cpump", "cpbias", "lpf", "vco", "div2", "divn", "cgmbias", "outbuf"]

FREF = 50e6
RATIO_CODE = 4
N = 2 * (8 + RATIO_CODE)
STEP = 1e-9
STEPS_PER_CYCLE = 50


def log(text):
    print(f"loop: {text}", flush=True)


class Bench:
    def __init__(self):
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.tstop = float(os.environ.get("LOOP_TSTOP", "1.4e-6"))
        behavioural = os.environ.get("LOOP_BEHAVIOURAL", "")
        self.behavioural = [b for b in behavioural.replace(",", " ").split() if b]
        for block in self.behavioural:
            if block not in BLOCKS:
                raise SystemExit(f"loop: unknown block {block}")
        self.cpu = {}
        self.cells = self.folder / "loop_cells.spice"
        self.write_cells()

    # Swap blocks for their behavioural stand-ins, for development runs only
    def write_cells(self):
        text = self.netlist.read_text()
        for block in self.behavioural:
            pattern = re.compile(rf"^\.subckt\s+{block}\s.*?^\.ends\b[^\n]*\n", re.S | re.M | re.I)
            text, count = pattern.subn("", text)
            if count > 1:
                raise SystemExit(f"loop: found {count} definitions of {block} in the netlist")
            text += (ROOT / "bench" / "behav" / f"{block}.spice").read_text()
        missing = [b for b in BLOCKS if not re.search(rf"^\.subckt\s+{b}\s", text, re.M | re.I)]
        if missing:
            raise SystemExit(f"loop: the netlist lacks {', '.join(missing)}")
        self.cells.write_text(text)

    def run(self, name, body, control):
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join([
            f"* {name}",
            f".include {self.header}",
            f".include {self.cells}",
            f".include {ROOT / 'ip' / 'txpll.spice'}",
            body,
            ".control",
            "set num_threads=1",
            control,
            ".endc",
            ".end",
            ""]))
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(self.folder / f"{name}.log", "w") as out:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder,
                                  stdout=out, stderr=subprocess.STDOUT, check=False)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu[name] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        text = (self.folder / f"{name}.log").read_text(errors="replace")
        if done.returncode != 0 or re.search(r"^\s*error", text, re.M | re.I):
            raise SystemExit(f"loop: ngspice failed on {name}, see {self.folder / (name + '.log')}")
        return text

    # Hold one ring node low for the operating point, so that the ring starts at once
    def ring_start(self, instance):
        return "" if "vco" in self.behavioural else f".ic v({instance}.r0)=0"

    def supplies(self):
        return "\n".join([
            f"vdd vdd 0 {self.vdd}",
            "vss vss 0 0",
        ])

    # Measure the ring's frequency in each band with its real loads and bias
    def oscillator(self, band_bits, voltages):
        lines = [self.supplies(),
                 "ven en vdd 0",
                 "vctrl vctrl 0 0.9",
                 "vb0 b0 0 0", "vb1 b1 0 0", "vb2 b2 0 0", "vb3 b3 0 0",
                 "xbias en iref ifloor vmid vdd vss cgmbias",
                 "xcpbias en iref biasp biasn vdd vss cpbias",
                 "xvco vctrl ifloor b0 b1 b2 b3 ck vdd vss vco",
                 "xdiv2 ck en ck2 vdd vss div2",
                 "xbuf ck vdd outp outn vdd vss outbuf",
                 "cload_p outp 0 100f", "cload_n outn 0 100f",
                 "cw_ck ck 0 10f",
                 self.ring_start("xvco")]
        control = []
        runs = []
        for bits in band_bits:
            for volts in voltages:
                runs.append((bits, volts))
                control += ["reset"]
                control += [f"alter vb{k} dc = {self.vdd if bits >> k & 1 else 0}" for k in range(4)]
                control += [f"alter vctrl dc = {volts}",
                            "tran 10p 30n",
                            f"wrdata osc_{len(runs)}.dat v(ck)",
                            "destroy all"]
        self.run("osc", "\n".join(lines), "\n".join(control))
        result = {}
        for index, (bits, volts) in enumerate(runs, start=1):
            time, (ck,) = phase.read_wrdata(self.folder / f"osc_{index}.dat", 1)
            result[(bits, volts)] = phase.frequency(time, ck, self.vdd / 2, skip=12e-9)
        return result

    # Search the bands as the controller does, from the top bit down, then interpolate
    def find_band(self, target):
        measured = {}
        band = 0
        for bit in (8, 4, 2, 1):
            trial = band | bit
            measured[trial] = self.oscillator([trial], [0.9])[(trial, 0.9)]
            if measured[trial] >= target:
                band = trial
        for neighbour in (band, band + 1):
            if neighbour <= 15 and neighbour not in measured:
                measured[neighbour] = self.oscillator([neighbour], [0.9])[(neighbour, 0.9)]
        candidates = [b for b in (band, band + 1) if b in measured]
        band = min(candidates, key=lambda b: abs(measured[b] - target))
        log(f"band {band} runs at {measured[band] / 1e9:.4f} GHz with 0.9 V")
        swing = self.oscillator([band], [0.8, 1.0])
        gain = (swing[(band, 1.0)] - swing[(band, 0.8)]) / 0.2
        if gain <= 0:
            raise SystemExit("loop: the ring's gain is not positive")
        volts = 0.9 + (target - measured[band]) / gain
        if not 0.4 <= volts <= 1.4:
            raise SystemExit(f"loop: {target / 1e9:g} GHz needs {volts:.3f} V, outside the control range")
        log(f"gain {gain / 1e9:.3f} GHz/V, start at {volts:.4f} V")
        return band, volts, gain

    def top(self, band, volts, ref_delay, pump_en):
        ratio = [RATIO_CODE >> k & 1 for k in range(3)]
        tie = {1: "vdd", 0: "vss"}
        period = 1 / FREF
        lines = [self.supplies(),
                 "ven en vdd 0",
                 "* reference through a source resistance and a driver",
                 (f"vref refsrc 0 pulse(0 {self.vdd} {ref_delay} 200p 200p "
                  f"{period / 2 - 200e-12} {period})" if ref_delay is not None
                  else "vref refsrc 0 0"),
                 "rref refsrc refin 1k",
                 "xdrv1 refmid refin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
                 "xdrv2 refmid refin vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
                 "xdrv3 refclk refmid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58",
                 "xdrv4 refclk refmid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
                 "* controller stand-in, warm start held by supply-referred ties, pump_en set at the first comparison",
                 *[f"vb{k} b{k} {tie[band >> k & 1]} 0" for k in range(4)],
                 *[f"vr{k} r{k} {tie[ratio[k]]} 0" for k in range(3)],
                 (f"vpump pump_en 0 pwl(0 0 {pump_en} 0 {pump_en + 50e-12} {self.vdd})"
                  if pump_en not in (0, 1) else f"vpump pump_en {tie[pump_en]} 0"),
                 "vpreset preset vss 0",
                 "vpresetb presetb vdd 0",
                 "vlimit limit vss 0",
                 "voe oe vdd 0",
                 "* controller inputs and serializer loads",
                 "cl_upreq upreq 0 5f", "cl_dnreq dnreq 0 5f",
                 "cl_early early 0 5f", "cl_late late 0 5f", "cl_fb fb 0 5f",
                 "cl_outp outp 0 100f", "cl_outn outn 0 100f",
                 "xdut refclk en oe b0 b1 b2 b3 r0 r1 r2 pump_en preset presetb limit",
                 "+ upreq dnreq fb early late outp outn vdd vss txpll",
                 "* start from the settled bias with the detector idle",
                 f".ic v(xdut.vctrl)={volts:.5f} v(xdut.xlpf.nz)={volts:.5f} v(upreq)=0 v(dnreq)=0",
                 self.ring_start("xdut.xvco"),
                 ".save v(refclk) v(fb) v(xdut.vctrl) v(xdut.ck)"]
        return "\n".join(lines)

    # Correct the start voltage from the open loop, and find the first feedback
    # edge that ends a whole count. The dividers leave the operating point in an
    # arbitrary state, so the edges before it can be short.
    def align(self, band, volts, gain):
        probe = 2e-9
        period = 1 / FREF
        for attempt in range(2):
            body = self.top(band, volts, probe, 0)
            control = "\n".join([f"tran 10p {7 * period}", "wrdata pre.dat v(fb) v(refclk)"])
            self.run(f"open{attempt}", body, control)
            time, (fb, ref) = phase.read_wrdata(self.folder / "pre.dat", 2)
            edges = phase.crossings(time, fb, self.vdd / 2)
            ref_edges = phase.crossings(time, ref, self.vdd / 2)
            if len(ref_edges) < 1:
                raise SystemExit("loop: the reference driver gave no edge")
            driver = float(ref_edges[0]) - probe
            whole = [k for k in range(1, len(edges))
                     if abs(edges[k] - edges[k - 1] - period) < 0.05 * period]
            if len(whole) < 3:
                raise SystemExit(f"loop: only {len(whole)} whole counts in the open loop")
            first = whole[0]
            measured = float(np.mean(np.diff(edges[first:])))
            error = N / measured - N * FREF
            log(f"open loop: ring {N / measured / 1e9:.5f} GHz at {volts:.4f} V, "
                f"first whole count ends at {edges[first] * 1e9:.3f} ns")
            if abs(error) < 2e-4 * N * FREF:
                break
            volts -= error / gain
        log(f"reference driver delay {driver * 1e12:.1f} ps")
        return volts, float(edges[first]), driver

    # Enable the pump at the first whole count and let the reference edge lag it
    # by the step, so the detector meets the step at its first comparison
    def closed(self, band, volts, first_edge, driver):
        ref_delay = first_edge + STEP - driver
        body = self.top(band, volts, ref_delay, first_edge - 50e-12)
        step = 1 / (N * FREF * STEPS_PER_CYCLE)
        control = "\n".join([f"tran {step:.4g} {self.tstop} 0 {step:.4g}",
                             "wrdata loop.dat v(refclk) v(fb) v(xdut.vctrl)"])
        log(f"closed loop for {self.tstop * 1e6:g} us, reference delayed {ref_delay * 1e9:.3f} ns")
        self.run("loop", body, control)
        time, (ref, fb, vctrl) = phase.read_wrdata(self.folder / "loop.dat", 3)
        level = self.vdd / 2
        figures = phase.lock_figures(phase.crossings(time, ref, level),
                                     phase.crossings(time, fb, level),
                                     settle_band=0.1 * STEP)
        figures["vctrl_end"] = float(vctrl[-1])
        return figures


# The whole transistor loop takes over 30 minutes of CPU at the slow and fast
# corners, where the specification asks for its two-run form instead
TRANSISTOR_CORNERS = ("tt",)


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner and corner not in TRANSISTOR_CORNERS:
        print(f"loop: the two-run form needed at {corner} is not built yet, so nothing is measured here",
              file=sys.stderr)
        return 1
    bench = Bench()
    log(f"blocks as behavioural stand-ins: {', '.join(bench.behavioural) or 'none'}")
    band, volts, gain = bench.find_band(N * FREF)
    volts, first_edge, driver = bench.align(band, volts, gain)
    figures = bench.closed(band, volts, first_edge, driver)
    print(f"band_code = {band}")
    print(f"vctrl_start_v = {volts:.4f}")
    print(f"vctrl_end_v = {figures['vctrl_end']:.4f}")
    print(f"kvco_ghz_per_v = {gain / 1e9:.4f}")
    print(f"first_error_ps = {figures['first_error'] * 1e12:.1f}")
    if math.isfinite(figures["settle_time"]):
        print(f"settle_us = {figures['settle_time'] * 1e6:.3f}")
    else:
        log("the error never stayed within 100 ps")
    print(f"slipped_cycles = {figures['slips']}")
    print(f"lock_phase_ps = {figures['lock_phase'] * 1e12:.2f}")
    print(f"static_phase_ps = {abs(figures['static_phase']) * 1e12:.2f}")
    print(f"loop_cpu_s = {bench.cpu['loop']:.1f}")
    print(f"bench_cpu_s = {sum(bench.cpu.values()):.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except phase.MeasureError as err:
        print(f"loop: {err}", file=sys.stderr)
        sys.exit(1)
