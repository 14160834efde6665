"""Closed-loop phase-step bench of the whole PLL"""

import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import loop_model  # noqa: E402
import loop_standin  # noqa: E402
import phase  # noqa: E402
from benchlib import spice, waves, wrdata  # noqa: E402
from benchlib.params import write_params  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["pfd", "cpump", "cpbias", "lpf", "vco", "div2", "divn", "cgmbias", "outbuf"]

FREF = 50e6
PERIOD = 1 / FREF
RATIO_CODE = 4
N = 2 * (8 + RATIO_CODE)
STEP = 1e-9
STEPS_PER_CYCLE = 50
SETTLE_BAND = 0.1 * STEP
WINDOW_CYCLES = 20
RING_VOLTS = (0.8, 0.9, 1.0)

# Phase errors at which the detector's charge is measured, from the step to a small overshoot
PFD_GRID = (-1.2e-9, -0.8e-9, -0.5e-9, -0.3e-9, -0.15e-9, -0.05e-9, 0.0, 0.05e-9, 0.15e-9, 0.3e-9, 0.5e-9)

# The drawn pump's slope near lock is about twice Icp, so the grid is refined
# about the settling run's static phase, where the small step works. Points
# every 10 ps gave the model the same small step within 0.1% of it at tt.
PFD_FINE_SPACING = 20e-12
PFD_FINE_SPAN = 100e-12

# Small phase step of the settling run. The 1 ns step settles within 100 ps in
# 22 to 26 cycles, but its tail at R C1 still moved the error by 17 ps over
# cycles 30 to 49 at ss_hot, so the step waits until cycle 80.
SMALL_STEP = 50e-12
SMALL_CYCLE = 80
SMALL_BAND = 5e-12
SMALL_TAIL = 50

# Run lengths in reference cycles after the first whole count. The whole run
# covers the settling at tt (about 20 cycles) and the window of 20.
WHOLE_CYCLES = 46
TEN_CYCLES = 10
SETTLING_CYCLES = SMALL_CYCLE + SMALL_TAIL

# The settling run has no analog ring, so its step only has to follow the
# detector and pump. 50 and 100 ps gave errors within 2 ps of each other at ss_hot.
SETTLE_STEP = 100e-12

# The ring's floor gate filter. The ring's first edges kick it about 2 mV above
# its operating point, and it falls back with a time constant near 0.15 us,
# which slows the ring by 0.14% during the settling of the step. Every later
# run of the ring starts it that much low, so that the kick lands it where it
# settles. The run lasts four time constants at ss_hot, and the ring's
# frequency must then change by less than FLOOR_DRIFT between the last two windows.
FLOOR_NODE = "floorgate"
FLOOR_RUN = 800e-9
FLOOR_WINDOW = 100e-9
FLOOR_DRIFT = 50e-6
FLOOR_KICK = (0.5e-9, 2e-9)

# Largest distance of the predicted first whole count from the real one, 5% of the step
ENABLE_TOLERANCE = 50e-12

# The whole transistor loop costs 8 to 12 s of CPU a reference cycle, and three
# to four times that on a busier machine, so only tt runs it, for the settling
# and the window alone. The slow and fast corners use the specification's
# two-run form. LOOP_FORM overrides the choice.
WHOLE_CORNERS = ("tt",)


def log(text):
    print(f"loop: {text}", flush=True)


class Bench:
    # length of each band-search ring run, and the start-up left out of its frequency
    OSC_STOP = "30n"
    OSC_SKIP = 12e-9

    def __init__(self):
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.corner = os.environ.get("SIGNOFF_CORNER", "unknown")
        self.temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
        behavioural = os.environ.get("LOOP_BEHAVIOURAL", "")
        self.behavioural = [b for b in behavioural.replace(",", " ").split() if b]
        for block in self.behavioural:
            if block not in BLOCKS:
                raise SystemExit(f"loop: unknown block {block}")
        self.cpu = {}
        self.floor = None
        self.cells = self.folder / "loop_cells.spice"
        self.write_cells()

        # Copy the top now, so that a long run keeps the top that matches its cells
        self.top_file = self.folder / "loop_top.spice"
        self.top_file.write_text((ROOT / "ip" / "txpll.spice").read_text())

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

    def run(self, name, body, control, extra=()):
        deck = "\n".join([
            f"* {name}",
            f".include {self.header}",
            f".include {self.cells}",
            f".include {self.top_file}",
            *[f".include {path}" for path in extra],
            body,
            ".control",
            "set num_threads=1",
            control,
            ".endc",
            ".end",
            ""])
        text, spent = spice.run_counted(self.cpu, self.folder, name, deck)
        log(f"{name} took {spent:.0f} s of CPU")
        return text

    # Hold one ring node low for the operating point, so that the ring starts at once,
    # and start the floor gate filter where the running ring leaves it once it is known
    def ring_start(self, instance):
        if "vco" in self.behavioural:
            return ""
        floor = "" if self.floor is None else f" v({instance}.{FLOOR_NODE})={self.floor:.6f}"
        return f".ic v({instance}.r0)=0" + floor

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
                 "xbuf ck en vdd outp outn vdd vss outbuf",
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
                            f"tran 10p {self.OSC_STOP}",
                            f"wrdata osc_{len(runs)}.dat v(ck)",
                            "destroy all"]
        self.run("osc", "\n".join(lines), "\n".join(control))
        result = {}
        for index, (bits, volts) in enumerate(runs, start=1):
            time, (ck,) = wrdata.columns(self.folder / f"osc_{index}.dat", ["v(ck)"])
            result[(bits, volts)] = phase.frequency(time, ck, self.vdd / 2, skip=self.OSC_SKIP)
        return result

    # Run the ring at the locked band and voltage until its floor gate filter settles
    def floor_gate(self, band, volts):
        if "vco" in self.behavioural:
            return None
        vco = re.search(r"^\.subckt\s+vco\s.*?^\.ends", self.cells.read_text(), re.M | re.S | re.I)
        if vco is None or not re.search(rf"\s{FLOOR_NODE}\s", vco.group(0)):
            raise phase.MeasureError(f"the vco has no node {FLOOR_NODE}, so the floor filter cannot be started settled")
        step = 1 / (N * FREF * STEPS_PER_CYCLE)
        lines = [self.supplies(), "ven en vdd 0", f"vctrl vctrl 0 {volts:.5f}",
                 *[f"vb{k} b{k} {'vdd' if band >> k & 1 else 'vss'} 0" for k in range(4)],
                 "xbias en iref ifloor vmid vdd vss cgmbias",
                 "xcpbias en iref biasp biasn vdd vss cpbias",
                 "xvco vctrl ifloor b0 b1 b2 b3 ck vdd vss vco",
                 "xdiv2 ck en ck2 vdd vss div2",
                 "xbuf ck en vdd outp outn vdd vss outbuf",
                 "cload_p outp 0 100f", "cload_n outn 0 100f", "cw_ck ck 0 10f",
                 self.ring_start("xvco"),
                 f".save v(ck) v(xvco.{FLOOR_NODE})"]
        control = "\n".join([f"tran {step:.4g} {FLOOR_RUN:.4g} 0 {step:.4g}",
                             f"wrdata floor.dat v(ck) v(xvco.{FLOOR_NODE})"])
        self.run("floor", "\n".join(lines), control)
        time, (ck, gate) = wrdata.columns(self.folder / "floor.dat", ["v(ck)", f"v(xvco.{FLOOR_NODE})"])
        settled = floor_settled(time, ck, gate, self.vdd / 2)
        log(f"floor gate kicked {settled['kick'] * 1e3:+.2f} mV at the ring's start and settled at "
            f"{settled['gate']:.5f} V, the ring from {settled['start_hz'] / 1e9:.6f} to "
            f"{settled['end_hz'] / 1e9:.6f} GHz at {volts:.4f} V; later runs start it at {settled['start_gate']:.5f} V")
        return settled["start_gate"]

    # Measure the locked band at the fit's voltages, with the floor filter settled
    def ring_fit(self, band, target):
        found = self.oscillator([band], list(RING_VOLTS))
        ring = {volts: found[(band, volts)] for volts in RING_VOLTS}
        gain = (ring[RING_VOLTS[2]] - ring[RING_VOLTS[0]]) / (RING_VOLTS[2] - RING_VOLTS[0])
        if gain <= 0:
            raise SystemExit("loop: the ring's gain is not positive")
        volts = float(np.interp(target, [ring[v] for v in RING_VOLTS], RING_VOLTS, left=math.nan, right=math.nan))
        if not 0.4 <= volts <= 1.4:
            raise SystemExit(f"loop: {target / 1e9:g} GHz lies outside band {band} over {RING_VOLTS[0]} to "
                             f"{RING_VOLTS[2]} V with the floor settled")
        log(f"band {band}, floor settled: " + ", ".join(f"{ring[v] / 1e9:.4f} GHz at {v} V" for v in RING_VOLTS))
        log(f"gain {gain / 1e9:.3f} GHz/V, start at {volts:.4f} V")
        return volts, gain, ring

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
        swing = self.oscillator([band], [RING_VOLTS[0], RING_VOLTS[2]])
        ring = {RING_VOLTS[0]: swing[(band, RING_VOLTS[0])], RING_VOLTS[1]: measured[band],
                RING_VOLTS[2]: swing[(band, RING_VOLTS[2])]}
        gain = (ring[RING_VOLTS[2]] - ring[RING_VOLTS[0]]) / (RING_VOLTS[2] - RING_VOLTS[0])
        if gain <= 0:
            raise SystemExit("loop: the ring's gain is not positive")
        volts = RING_VOLTS[1] + (target - ring[RING_VOLTS[1]]) / gain
        if not 0.4 <= volts <= 1.4:
            raise SystemExit(f"loop: {target / 1e9:g} GHz needs {volts:.3f} V, outside the control range")
        log(f"band {band}: " + ", ".join(f"{ring[v] / 1e9:.4f} GHz at {v} V" for v in RING_VOLTS))
        log(f"gain {gain / 1e9:.3f} GHz/V, start at {volts:.4f} V")
        return band, volts, gain, ring

    def top(self, band, volts, ref_delay, pump_en, cell="txpll", small=None):
        ratio = [RATIO_CODE >> k & 1 for k in range(3)]
        tie = {1: "vdd", 0: "vss"}
        if ref_delay is None:
            reference = ["vref refsrc 0 0"]
        elif small is None:
            reference = [f"vref refsrc 0 pulse(0 {self.vdd} {ref_delay} 200p 200p {PERIOD / 2 - 200e-12} {PERIOD})"]
        else:
            reference = reference_wave(ref_delay, small["cycles"], self.vdd, small["cycle"], small["step"])
        lines = [self.supplies(),
                 "ven en vdd 0",
                 "* reference through a source resistance and a driver",
                 *reference,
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
                 f"+ upreq dnreq fb early late outp outn vdd vss {cell}",
                 "* start from the settled bias with the detector idle",
                 f".ic v(xdut.vctrl)={volts:.5f} v(xdut.xlpf.nz)={volts:.5f} v(upreq)=0 v(dnreq)=0"]
        if cell == "txpll":
            lines += [self.ring_start("xdut.xvco"), ".save v(refclk) v(fb) v(xdut.vctrl) v(xdut.ck) v(xdut.ck2)"]
        else:
            lines += [".save v(refclk) v(fb) v(xdut.vctrl)"]
        return "\n".join(lines)

    # Correct the start voltage once from the open loop, and find the first
    # feedback edge that ends a whole count. The dividers leave the operating point
    # in an arbitrary state, so the edges before it can be short. The corrected
    # ring reaches that edge sooner in proportion to its frequency, and the closed
    # run checks where the edge really came.
    def align(self, band, volts, gain, cell="txpll", name="open", periods=5, max_step=None):
        probe = 2e-9
        step = max_step or 1 / (N * FREF * STEPS_PER_CYCLE)
        vectors = ["v(fb)", "v(refclk)"] + (["v(xdut.ck)", "v(xdut.ck2)"] if cell == "txpll" else [])
        body = self.top(band, volts, probe, 0, cell)
        control = "\n".join([f"tran {step:.4g} {periods * PERIOD} 0 {step:.4g}",
                             f"wrdata {name}.dat " + " ".join(vectors)])
        self.run(name, body, control, self.extra(cell))
        time, signals = wrdata.columns(self.folder / f"{name}.dat", vectors)
        edges = waves.crossings(time, signals[0], self.vdd / 2)
        ref_edges = waves.crossings(time, signals[1], self.vdd / 2)
        if len(ref_edges) < 1:
            raise SystemExit("loop: the reference driver gave no edge")
        driver = float(ref_edges[0]) - probe
        whole = [k for k in range(1, len(edges))
                 if abs(edges[k] - edges[k - 1] - PERIOD) < 0.05 * PERIOD]
        if len(whole) < 3:
            raise SystemExit(f"loop: only {len(whole)} whole counts in the open loop")
        first = whole[0]
        ring_hz = N / float(np.mean(np.diff(edges[first:])))
        log(f"open loop: ring {ring_hz / 1e9:.5f} GHz at {volts:.4f} V, "
            f"first whole count ends at {edges[first] * 1e9:.3f} ns")
        predicted = float(edges[first])
        if abs(ring_hz - N * FREF) >= 2e-4 * N * FREF:
            volts += (N * FREF - ring_hz) / gain
            predicted *= ring_hz / (N * FREF)
            log(f"corrected to {volts:.4f} V, where the first whole count should end at {predicted * 1e9:.3f} ns")
            if cell == "txpll":
                predicted = self.first_count(band, volts, name + "_start", step)
        delay = None
        if cell == "txpll":
            ck_edges = waves.crossings(time, signals[2], self.vdd / 2)
            ck2_edges = waves.crossings(time, signals[3], self.vdd / 2)
            delay = phase.divider_delay(ck_edges, ck2_edges, edges[first:])
            log(f"divider delay {delay * 1e12:.1f} ps from the ring edge that launched ck2 to fb")
        log(f"reference driver delay {driver * 1e12:.1f} ps")
        return volts, predicted, driver, delay

    # The dividers' state at the operating point moves with the start voltage, so
    # find the first whole count again in a short run at the corrected voltage
    def first_count(self, band, volts, name, step, periods=3):
        body = self.top(band, volts, PERIOD * periods, 0)
        control = "\n".join([f"tran {step:.4g} {periods * PERIOD} 0 {step:.4g}", f"wrdata {name}.dat v(fb)"])
        self.run(name, body, control)
        time, signals = wrdata.columns(self.folder / f"{name}.dat", ["v(fb)"])
        edge = first_whole_edge(waves.crossings(time, signals[0], self.vdd / 2))
        if edge is None:
            raise SystemExit(f"loop: no whole count in the first {periods} periods at {volts:.4f} V")
        log(f"{name}: first whole count at {volts:.4f} V ends at {edge * 1e9:.3f} ns")
        return edge

    def extra(self, cell):
        return () if cell == "txpll" else (self.folder / "loop_ring.spice", self.folder / "loop_settle.spice")

    # Enable the pump at the first whole count and let the reference edge lag it
    # by the step, so the detector meets the step at its first comparison. With
    # small_cycle, every reference edge from that comparison on comes SMALL_STEP later.
    def closed(self, name, band, volts, first_edge, driver, cycles, cell="txpll", max_step=None, retry=True,
               small_cycle=None):
        ref_delay = first_edge + STEP - driver
        small = None if small_cycle is None else {"cycles": cycles + 1, "cycle": small_cycle, "step": SMALL_STEP}
        body = self.top(band, volts, ref_delay, first_edge - 50e-12, cell, small)
        tstop = first_edge + STEP + cycles * PERIOD + 3e-9
        step = max_step or 1 / (N * FREF * STEPS_PER_CYCLE)
        vectors = ["v(refclk)", "v(fb)", "v(xdut.vctrl)"] + (["v(xdut.ck)"] if cell == "txpll" else [])
        control = "\n".join([f"tran {step:.4g} {tstop:.6g} 0 {step:.4g}",
                             f"wrdata {name}.dat " + " ".join(vectors)])
        log(f"{name}: {cycles} reference cycles to {tstop * 1e6:.3f} us, reference delayed {ref_delay * 1e9:.3f} ns")
        if small is not None:
            log(f"{name}: every reference edge from cycle {small_cycle} on comes {SMALL_STEP * 1e12:.0f} ps later")
        self.run(name, body, control, self.extra(cell))
        time, signals = wrdata.columns(self.folder / f"{name}.dat", vectors)
        level = self.vdd / 2
        run = {"time": time, "vctrl": signals[2],
               "ref": waves.crossings(time, signals[0], level),
               "fb": waves.crossings(time, signals[1], level)}
        if cell == "txpll":
            run["ck"] = waves.crossings(time, signals[3], level)
        run["ref"] = run["ref"][run["ref"] < tstop - PERIOD / 4]
        run["errors"] = phase.phase_errors(run["ref"], run["fb"])
        with open(self.folder / f"{name}_phase.txt", "w") as out:
            out.write("# cycle t_ref_s error_s vctrl_v\n")
            for cycle, (edge, error) in enumerate(zip(run["ref"], run["errors"])):
                out.write(f"{cycle} {edge:.6e} {error:.6e} {np.interp(edge, time, run['vctrl']):.6f}\n")
        # Find the first whole count where the pump was enabled
        actual = float(run["fb"][np.argmin(np.abs(run["fb"] - first_edge))])
        log(f"{name}: first whole count ended at {actual * 1e9:.3f} ns, {(actual - first_edge) * 1e12:+.1f} ps "
            f"from where the pump was enabled")
        if abs(actual - first_edge) > ENABLE_TOLERANCE:
            # The dividers' state at the operating point moves with the start voltage, so
            # the open run's count can miss. Edges before the first reference edge do not
            # depend on it, so rerun once aligned to a whole count of this run.
            edge = realigned_edge(run["fb"], first_edge + STEP) if retry else None
            if edge is None:
                raise phase.MeasureError(f"{name}: the pump was enabled {(actual - first_edge) * 1e12:+.1f} ps away "
                                         f"from the first whole count")
            log(f"{name}: rerun aligned to the whole count that ends at {edge * 1e9:.3f} ns")
            return self.closed(name, band, volts, edge, driver, cycles, cell, max_step, retry=False,
                               small_cycle=small_cycle)
        run["first_edge"] = actual
        return run

    def blocks(self):
        return blocks.Blocks(folder=self.folder, header=self.header, netlist=self.cells, vdd=self.vdd)

    def keep_cpu(self, measure):
        for name, spent in measure.cpu.items():
            self.cpu[f"blocks_{name}"] = spent

    # Lag of the ring's frequency behind vctrl, at the locked band and voltage
    def ring_lag(self, band, volts):
        measure = self.blocks()
        try:
            found = measure.ring_response(band, volts)
        except blocks.MeasureError as err:
            raise phase.MeasureError(f"the ring's lag was not measured, {err}") from None
        finally:
            self.keep_cpu(measure)
        lag = float(found["lag_s"])
        if not 0 <= lag < 100e-9:
            raise phase.MeasureError(f"the ring's lag of {lag * 1e9:.3f} ns lies outside 0 to 100 ns")
        log(f"ring lag {lag * 1e9:.3f} ns in band {band} at {volts:.4f} V "
            f"({found.get('lag_up_s', math.nan) * 1e9:.3f} ns up, {found.get('lag_down_s', math.nan) * 1e9:.3f} ns down), "
            f"{sum(measure.cpu.values()):.0f} s of CPU")
        return lag

    # Fitted ring and dividers, written into the run folder
    def write_standin(self, ring, delay, lag):
        voltages = sorted(ring)
        text = loop_standin.ring_divider(voltages, [ring[v] for v in voltages], self.vdd, N, delay, lag=lag)
        (self.folder / "loop_ring.spice").write_text(text)
        top = loop_standin.settling_top(self.top_file.read_text())
        (self.folder / "loop_settle.spice").write_text(top)
        return loop_standin.lock_voltage(voltages, [ring[v] for v in voltages], N * FREF)

    # Loop parameters that the model's phase step needs, measured at this corner
    def model_fields(self, band, ring, delay, lag, vlock, static):
        measure = self.blocks()
        try:
            grid = detector_grid(static)
            resistance, c1, c2 = measure.lpf()
            pump = measure.pump([vlock])
            detector = measure.detector(grid, cycle_voltages=[vlock], hold_volts=vlock, missing_edge=False)
        except (blocks.MeasureError, phase.MeasureError) as err:
            raise loop_model.ModelError(f"a block measurement failed, {err}") from None
        finally:
            self.keep_cpu(measure)
        log(f"filter {resistance / 1e3:.3f} kohm, {c1 * 1e12:.2f} pF, {c2 * 1e12:.3f} pF; "
            f"pump {pump['up'][0] * 1e6:.2f} uA up, {pump['dn'][0] * 1e6:.2f} uA down at {vlock:.4f} V; "
            f"reset pulse {detector['reset'] * 1e12:.1f} ps")
        log(f"detector run over {len(grid)} phase errors, every {PFD_FINE_SPACING * 1e12:.0f} ps within "
            f"{PFD_FINE_SPAN * 1e12:.0f} ps of the static phase {static * 1e12:.1f} ps, "
            f"{measure.cpu.get('pfd', math.nan):.0f} s of CPU")
        voltages = sorted(ring)
        return {"corner": self.corner, "vdd_v": self.vdd, "temp_c": self.temp,
                "filter_r_ohm": resistance, "filter_c1_f": c1, "filter_c2_f": c2,
                "ring_vctrl_v": voltages, f"ring_band_{band}_hz": [ring[v] for v in voltages],
                "ring_lag_s": lag,
                "pump_vctrl_v": [vlock], "pump_up_a": pump["up"], "pump_dn_a": pump["dn"],
                "pump_idle_a": pump["idle"], "pump_cycle_charge_c": detector["cycle_charge"],
                "pfd_phase_s": detector["phase"], "pfd_charge_c": detector["charge"],
                "pfd_reset_pulse_s": detector["reset"], "pfd_dead_zone_s": detector["dead_zone"],
                "div_delay_s": delay}

    # Run the model on the step of every transistor run, each from its own locked
    # voltage. comparisons holds (name, run, small-step cycle or None). A failed
    # small-step comparison comes back as its reason, so the 1 ns figures still print.
    def model_comparison(self, band, ring, delay, lag, comparisons, vlock, static):
        params = self.folder / "loop_params.txt"
        write_params(params, self.model_fields(band, ring, delay, lag, vlock, static), "make -s loop-bench")
        voltages = sorted(ring)
        vmodel = loop_standin.lock_voltage(voltages, [ring[v] for v in voltages], N * FREF)
        shares, model_vlock, small_error = [], None, "no run held the small step"
        for name, run, small_cycle in comparisons:
            label = name.replace(" ", "_")
            small = None if small_cycle is None else (SMALL_STEP, small_cycle)
            errors, locked = loop_model.run_step(params, RATIO_CODE, band, vmodel, -run["errors"][0],
                                                 len(run["errors"]), self.folder / f"model_{label}.log", small)
            large = len(run["errors"]) if small_cycle is None else small_cycle
            share, step, settled = loop_model.compare_runs(run["errors"][:large], errors[:large], SETTLE_BAND)
            log(f"model against the {name}: {share * 100:.2f}% of the {step * 1e12:.1f} ps step "
                f"over cycles 0 to {settled}, model locks at {locked:.4f} V")
            shares.append((name, share))
            if model_vlock is None:
                model_vlock = locked
            if small is not None:
                small_error = self.small_comparison(name, run["errors"], errors, small_cycle)
        name, share = loop_model.worst(shares)
        log(f"model_error_pct comes from the {name}, vlock_diff_mv from the {comparisons[0][0]}")
        return share * 100, (model_vlock - vlock) * 1e3, small_error

    # Compare the responses to the small step, each about its own final mean
    def small_comparison(self, name, measured, model, small_cycle):
        try:
            share, found = phase.small_step_error(measured, model, small_cycle, SMALL_STEP, SMALL_BAND)
        except phase.MeasureError as err:
            return f"the small-step comparison with the {name} failed, {err}"
        model_mean = float(np.mean(model[-10:]))
        log(f"model against the {name} after the small step: {share * 100:.2f}% of {SMALL_STEP * 1e12:.0f} ps "
            f"over cycles {small_cycle} to {small_cycle + found['settled']}, final means "
            f"{found['mean'] * 1e12:.2f} ps (transistors) and {model_mean * 1e12:.2f} ps (model)")
        log(f"small step, cycle, transistors and model about their own means (ps): " + ", ".join(
            f"{small_cycle + k} {found['response'][k] * 1e12:+.1f} {(model[small_cycle + k] - model_mean) * 1e12:+.1f}"
            for k in range(found["settled"] + 1)))
        return share * 100


def floor_settled(time, ck, gate, level, window=FLOOR_WINDOW, drift=FLOOR_DRIFT, kick=FLOOR_KICK):
    """Floor gate voltage from which a ring run starts settled.

    The settled voltage is the mean over the run's last window, and the ring's
    frequency over that window must lie within drift (a fraction) of the one
    before it. The ring's first edges kick the gate away from its operating
    point, by the mean over the `kick` span less the voltage at the start, so
    the start voltage is the settled one less that kick. The frequencies of
    the first and last windows are returned as well.
    """
    time = np.asarray(time, dtype=float)
    edges = waves.crossings(time, np.asarray(ck, dtype=float), level)
    end = float(time[-1])
    if end < 3 * window:
        raise phase.MeasureError(f"a ring run of {end * 1e9:.0f} ns is shorter than three windows")

    def rate(begin):
        inside = edges[(edges >= begin) & (edges < begin + window)]
        if len(inside) < 10:
            raise phase.MeasureError(f"the ring ran {len(inside)} cycles from {begin * 1e9:.0f} ns")
        return (len(inside) - 1) / (inside[-1] - inside[0])

    first, before, last = rate(time[0] + window / 10), rate(end - 2 * window), rate(end - window)
    if abs(last - before) > drift * last:
        raise phase.MeasureError(f"the ring still drifts by {(last - before) / last * 1e6:+.0f} ppm "
                                 f"over its last {window * 1e9:.0f} ns")
    settled = phase.window_mean(time, gate, end - window, end)
    jump = phase.window_mean(time, gate, time[0] + kick[0], time[0] + kick[1]) - float(np.asarray(gate)[0])
    return {"gate": settled, "kick": jump, "start_gate": settled - jump, "start_hz": first, "end_hz": last}


def reference_wave(delay, cycles, vdd, small_cycle, small_step, edge=200e-12):
    """PWL reference source of the bench's pulse, with every edge from small_cycle on small_step later.

    Rising edge k starts at delay + k PERIOD and each edge takes `edge`, as the
    pulse source does. Cycles run to `cycles`, and the source holds its last
    level after them.
    """
    if not 0 < small_cycle < cycles:
        raise phase.MeasureError(f"the small step at cycle {small_cycle} lies outside the {cycles} cycles")
    if not abs(small_step) < PERIOD / 2 - 2 * edge:
        raise phase.MeasureError(f"a step of {small_step * 1e12:.1f} ps does not fit the reference's low half")
    if not delay > 0:
        raise phase.MeasureError(f"the reference delay of {delay * 1e9:.3f} ns is not positive")
    points = [(0.0, 0.0)]
    for cycle in range(cycles):
        start = delay + cycle * PERIOD + (small_step if cycle >= small_cycle else 0.0)
        points += [(start, 0.0), (start + edge, vdd), (start + PERIOD / 2, vdd), (start + PERIOD / 2 + edge, 0.0)]
    words = [f"{time:.12g} {value:.6g}" for time, value in points]
    return ["vref refsrc 0 pwl("] + ["+ " + " ".join(words[k:k + 8]) for k in range(0, len(words), 8)] + ["+ )"]


def detector_grid(static, spacing=PFD_FINE_SPACING, span=PFD_FINE_SPAN, coarse=PFD_GRID):
    """Phase errors of the detector run: the coarse grid, with every spacing
    within span of the static phase (rounded to a spacing) in place of its points there."""
    if not math.isfinite(static) or abs(static) > 1e-9:
        raise phase.MeasureError(f"a static phase of {static * 1e12:.1f} ps cannot centre the detector grid")
    centre = round(static / spacing)
    steps = round(span / spacing)
    fine = [round((centre + k) * spacing, 15) for k in range(-steps, steps + 1)]
    kept = [error for error in coarse if error < fine[0] - spacing / 2 or error > fine[-1] + spacing / 2]
    return sorted(set(kept + fine + [0.0]))


def first_whole_edge(fb_edges):
    """First feedback edge that ends a whole count, or None."""
    edges = np.asarray(fb_edges, dtype=float)
    for k in range(1, len(edges)):
        if abs(edges[k] - edges[k - 1] - PERIOD) < 0.05 * PERIOD:
            return float(edges[k])
    return None


def realigned_edge(fb_edges, before):
    """Last feedback edge ending a whole count before the first reference edge, or None."""
    edges = np.asarray(fb_edges, dtype=float)
    whole = [edges[k] for k in range(1, len(edges))
             if abs(edges[k] - edges[k - 1] - PERIOD) < 0.05 * PERIOD and edges[k] < before - 50e-12]
    return float(whole[-1]) if whole else None


def counts_and_signs(run):
    """Count and sign errors of a transistor run, from its first whole count on."""
    counted, counts = phase.count_errors(run["ck"], run["fb"], N, start=run["first_edge"] - 0.05 * PERIOD)
    wrong, judged, _ = phase.sign_errors(run["time"], run["vctrl"], run["ref"], run["errors"], SETTLE_BAND)
    if judged == 0:
        raise phase.MeasureError("no cycle had an error large enough to judge its sign")
    log(f"{len(counts)} fb periods of {', '.join(str(c) for c in sorted(set(counts)))} ring cycles, "
        f"{judged} cycles judged for sign")
    return counted, wrong


def lock_report(run, name, cycles=None):
    """Lock figures of a run, over its first `cycles` reference edges when given."""
    ref = run["ref"] if cycles is None else run["ref"][:cycles]
    figures = phase.lock_figures(ref, run["fb"], cycles=WINDOW_CYCLES, settle_band=SETTLE_BAND)
    log(f"{name}: first error {figures['first_error'] * 1e12:.1f} ps, {figures['slips']} slipped cycles")
    if math.isfinite(figures["settle_time"]):
        log(f"{name}: within {SETTLE_BAND * 1e12:.0f} ps after {figures['settle_time'] * 1e6:.3f} us")
    else:
        log(f"{name}: the error never stayed within {SETTLE_BAND * 1e12:.0f} ps")
    return figures


def small_step_figures(errors, start=SMALL_CYCLE):
    """Response of the settling run to the small step, once the 1 ns step has
    stayed within SETTLE_BAND for WINDOW_CYCLES cycles before it."""
    before = np.asarray(errors, dtype=float)[:start]
    settled = phase.settle_index(before, SETTLE_BAND)
    if settled > start - WINDOW_CYCLES:
        raise phase.MeasureError(f"the 1 ns step settled at cycle {settled}, fewer than {WINDOW_CYCLES} "
                                 f"cycles before the small step at cycle {start}")
    return phase.small_step_response(errors, start, SMALL_STEP, SMALL_BAND)


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "")
    form = os.environ.get("LOOP_FORM", "") or ("whole" if corner in WHOLE_CORNERS else "two-run")
    if form not in ("whole", "two-run"):
        raise SystemExit(f"loop: unknown form {form}")
    bench = Bench()
    log(f"{form} form at {bench.corner}, blocks as behavioural stand-ins: {', '.join(bench.behavioural) or 'none'}")
    band, volts, gain, ring = bench.find_band(N * FREF)
    bench.floor = bench.floor_gate(band, volts)
    if bench.floor is not None:
        volts, gain, ring = bench.ring_fit(band, N * FREF)
    volts, first_edge, driver, delay = bench.align(band, volts, gain)
    lag = bench.ring_lag(band, volts)

    # Settling run, with the small step after the lock window
    vfit = bench.write_standin(ring, delay, lag)
    log(f"fitted ring locks at {vfit:.4f} V, the transistor top at {volts:.4f} V")
    vsettle, settle_edge, settle_driver, _ = bench.align(band, vfit, gain, cell="txpll_settle",
                                                         name="settle_open", max_step=SETTLE_STEP)
    if abs(vsettle - vfit) > 1e-3:
        raise phase.MeasureError(f"the fitted ring ran off its fit, {vsettle:.4f} V against {vfit:.4f} V")
    settle = bench.closed("settle", band, vfit, settle_edge, settle_driver, SETTLING_CYCLES,
                          cell="txpll_settle", max_step=SETTLE_STEP, small_cycle=SMALL_CYCLE)
    settle_lock = lock_report(settle, "settling run", cycles=SMALL_CYCLE)
    log(f"settling run: the lock window is cycles {SMALL_CYCLE - WINDOW_CYCLES} to {SMALL_CYCLE - 1}, "
        f"the 20 cycles just before the small step")
    try:
        small = small_step_figures(settle["errors"])
    except phase.MeasureError as err:
        small = f"the settling run's small step was not measured, {err}"
    else:
        log(f"settling run: the small step settles within {SMALL_BAND * 1e12:.0f} ps of "
            f"{small['mean'] * 1e12:.2f} ps at cycle {SMALL_CYCLE + small['settled']}, "
            f"first error {small['response'][0] * 1e12:+.1f} ps from that mean")

    if form == "whole":
        cycles = int(round(float(os.environ["LOOP_TSTOP"]) / PERIOD)) if "LOOP_TSTOP" in os.environ else WHOLE_CYCLES
        whole = bench.closed("loop", band, volts, first_edge, driver, cycles)
        lock = lock_report(whole, "whole run")
        counted, wrong = counts_and_signs(whole)
        vlock = phase.window_mean(whole["time"], whole["vctrl"], whole["time"][-1] - PERIOD, whole["time"][-1])
        comparisons = [("whole run", whole, None), ("settling run", settle, SMALL_CYCLE)]
        source = {"lock": f"the whole transistor run, its last {WINDOW_CYCLES} of {cycles} cycles",
                  "count": "the whole transistor run"}
        closed_cpu = bench.cpu["loop"] + bench.cpu["settle"]
    else:
        ten = bench.closed("ten", band, volts, first_edge, driver, TEN_CYCLES)
        counted, wrong = counts_and_signs(ten)
        log(f"ten cycles: first error {ten['errors'][0] * 1e12:.1f} ps, "
            f"last {ten['errors'][-1] * 1e12:.1f} ps")
        lock = settle_lock
        vlock = volts
        comparisons = [("settling run", settle, SMALL_CYCLE), ("ten cycles", ten, None)]
        source = {"lock": (f"the settling run (transistor pfd, cpump, cpbias, cgmbias, lpf, fitted ring and "
                           f"dividers), cycles {SMALL_CYCLE - WINDOW_CYCLES} to {SMALL_CYCLE - 1} just before "
                           f"the small step"),
                  "count": "the ten transistor cycles"}
        closed_cpu = bench.cpu["ten"] + bench.cpu["settle"]

    print(f"band_code = {band}")
    print(f"vctrl_lock_v = {vlock:.4f}")
    print(f"kvco_ghz_per_v = {gain / 1e9:.4f}")
    print(f"ring_lag_ns = {lag * 1e9:.3f}")
    print(f"first_error_ps = {lock['first_error'] * 1e12:.1f}")
    if math.isfinite(lock["settle_time"]):
        print(f"settle_us = {lock['settle_time'] * 1e6:.3f}")
    print(f"slipped_cycles = {lock['slips']}")
    log(f"first_error_ps, lock_phase_ps, static_phase_ps, settle_us and slipped_cycles come from {source['lock']}")
    print(f"lock_phase_ps = {lock['lock_phase'] * 1e12:.2f}")
    print(f"static_phase_ps = {abs(lock['static_phase']) * 1e12:.2f}")
    log(f"count_errors and sign_errors come from {source['count']}")
    print(f"count_errors = {counted}")
    print(f"sign_errors = {wrong}")
    if isinstance(small, str):
        print(f"loop: small_step_overshoot_pct and small_step_error_pct not measured, {small}", file=sys.stderr)
    else:
        log("small_step_overshoot_pct comes from the settling run")
        print(f"small_step_overshoot_pct = {small['overshoot'] * 100:.2f}")

    # A failed comparison leaves its figures unprinted, so that their rows fail
    # while the transistor figures above are still judged
    try:
        error_pct, vlock_diff, small_error = bench.model_comparison(band, ring, delay, lag, comparisons, vlock,
                                                                    settle_lock["static_phase"])
    except (loop_model.ModelError, phase.MeasureError) as err:
        print(f"loop: model_error_pct, vlock_diff_mv and small_step_error_pct not measured, {err}", file=sys.stderr)
    else:
        print(f"model_error_pct = {error_pct:.2f}")
        print(f"vlock_diff_mv = {vlock_diff:.2f}")
        if isinstance(small_error, str):
            print(f"loop: small_step_error_pct not measured, {small_error}", file=sys.stderr)
        elif not isinstance(small, str):
            print(f"small_step_error_pct = {small_error:.2f}")

    print(f"loop_cpu_s = {closed_cpu:.1f}")
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    total = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    print(f"bench_cpu_s = {total:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (phase.MeasureError, loop_standin.StandinError) as err:
        print(f"loop: {err}", file=sys.stderr)
        sys.exit(1)
