"""Tests of the loop bench's stand-ins and model comparison"""

import re
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "loop"
sys.path.insert(0, str(ROOT / "bench"))
import loop_model  # noqa: E402
import loop_standin  # noqa: E402
import loop  # noqa: E402


class RingFit(unittest.TestCase):
    VOLTS = [0.8, 0.9, 1.0]
    FREQS = [1.19e9, 1.25e9, 1.31e9]

    def test_table_carried_to_the_rails(self):
        print("ring fit: end segments carried to 0 V and vdd")
        control, frequency = loop_standin.ring_table(self.VOLTS, self.FREQS, 1.8)
        np.testing.assert_allclose(control, [0.0, 0.8, 0.9, 1.0, 1.8])
        np.testing.assert_allclose(frequency, [0.71e9, 1.19e9, 1.25e9, 1.31e9, 1.79e9], rtol=1e-12)

    def test_lock_voltage(self):
        print("ring fit: 1.2 GHz lies at 0.8167 V, and a halved gain doubles the offset")
        self.assertAlmostEqual(loop_standin.lock_voltage(self.VOLTS, self.FREQS, 1.2e9), 0.8 + 0.01 / 0.6, places=9)
        self.assertAlmostEqual(loop_standin.lock_voltage(self.VOLTS, self.FREQS, 1.235e9), 0.875, places=9)
        halved = [1.22e9, 1.25e9, 1.28e9]
        self.assertAlmostEqual(loop_standin.lock_voltage(self.VOLTS, halved, 1.235e9), 0.85, places=9)
        with self.assertRaises(loop_standin.StandinError):
            loop_standin.lock_voltage(self.VOLTS, self.FREQS, 1.4e9)

    def test_bad_fits_fail(self):
        print("ring fit: falling, unsorted, short or negative fits must fail")
        for volts, freqs in (([0.8, 0.9, 1.0], [1.31e9, 1.25e9, 1.19e9]),
                             ([0.9, 0.8, 1.0], self.FREQS),
                             ([0.9], [1.25e9]),
                             ([0.8, 0.9], [0.2e9, 1.25e9])):
            with self.assertRaises(loop_standin.StandinError):
                loop_standin.ring_table(volts, freqs, 1.8)

    def test_subcircuit(self):
        print("stand-in: counts 24, holds half the count high and delays by the fitted amount")
        text = loop_standin.ring_divider(self.VOLTS, self.FREQS, 1.8, 24, 500e-12)
        self.assertIn(".subckt loop_ring vctrl ifloor fb early late vdd vss", text)
        self.assertIn("div_factor=24 high_cycles=12", text)
        self.assertIn("rise_delay=4.8e-10", text)
        self.assertRegex(text, r"cntl_array=\[0 0\.8 0\.9 1 1\.8\]")
        with self.assertRaises(loop_standin.StandinError):
            loop_standin.ring_divider(self.VOLTS, self.FREQS, 1.8, 23, 500e-12)
        with self.assertRaises(loop_standin.StandinError):
            loop_standin.ring_divider(self.VOLTS, self.FREQS, 1.8, 24, 10e-12)


class RingLag(unittest.TestCase):
    VOLTS = [0.8, 0.9, 1.0]
    FREQS = [1.19e9, 1.25e9, 1.31e9]

    def cards(self, text):
        return {line.split()[0]: line.split() for line in text.splitlines() if line and line[0] not in "*+."}

    def test_rc_product(self):
        print("stand-in lag: a buffered RC of 260 ps drives the ring's control input")
        cards = self.cards(loop_standin.ring_divider(self.VOLTS, self.FREQS, 1.8, 24, 500e-12, lag=260e-12))
        self.assertEqual(cards["elag"][1:], ["lag_in", "vss", "vctrl", "vss", "1"])
        self.assertEqual(cards["rlag"][1:3], ["lag_in", "ring_ctrl"])
        self.assertEqual(cards["clag"][1:3], ["ring_ctrl", "vss"])
        product = float(cards["rlag"][3]) * float(cards["clag"][3])
        self.assertAlmostEqual(product / 260e-12, 1, delta=1e-6)
        self.assertEqual(cards["aring"][1], "ring_ctrl")
        # nothing but the buffer's input sits on vctrl
        on_vctrl = [name for name, words in cards.items() if "vctrl" in words[1:-1]]
        self.assertEqual(on_vctrl, ["elag"])

    def test_zero_lag_is_unchanged(self):
        print("stand-in lag: no lag leaves the netlist as it was")
        plain = loop_standin.ring_divider(self.VOLTS, self.FREQS, 1.8, 24, 500e-12)
        self.assertEqual(loop_standin.ring_divider(self.VOLTS, self.FREQS, 1.8, 24, 500e-12, lag=0.0), plain)
        self.assertIn("aring vctrl ring loop_ring_osc", plain)
        self.assertNotIn("elag", plain)

    def test_negative_or_missing_lag_fails(self):
        print("stand-in lag: a negative or NaN lag must fail")
        for lag in (-1e-12, float("nan"), float("inf")):
            with self.assertRaises(loop_standin.StandinError):
                loop_standin.ring_divider(self.VOLTS, self.FREQS, 1.8, 24, 500e-12, lag=lag)


class SettlingTop(unittest.TestCase):
    def test_top_of_the_project(self):
        print("settling top: ring, dividers and buffer replaced, the rest kept")
        text = loop_standin.settling_top((ROOT / "ip" / "txpll.spice").read_text())
        names = [line.split()[0].lower() for line in text.splitlines() if line and line[0] not in "*+."]
        for gone in ("xvco", "xdiv2", "xdivn", "xbuf", "cw_ck", "cw_ck2"):
            self.assertNotIn(gone, names)
        for kept in ("xpfd", "xcp", "xcpbias", "xlpf", "xbias", "cw_vctrl", "cw_fb", "xring"):
            self.assertIn(kept, names)
        self.assertRegex(text, r"(?m)^\.subckt txpll_settle refclk en oe ")
        self.assertRegex(text, r"(?m)^\.ends txpll_settle$")
        self.assertFalse(re.search(r"\bck2?\b", text.split("xring")[0].split("\n", 2)[2]))

    def test_missing_instance_fails(self):
        print("settling top: a top without its counter must fail")
        with self.assertRaises(loop_standin.StandinError):
            loop_standin.settling_top((CASES / "top_without_divn.spice").read_text())
        with self.assertRaises(loop_standin.StandinError):
            loop_standin.settling_top("* nothing here\n")


class StepOutput(unittest.TestCase):
    def test_known_output(self):
        print("model step: four cycles and the locked voltage are read")
        errors, vlock = loop_model.read_step((CASES / "step_good.txt").read_text())
        np.testing.assert_allclose(errors, [-1e-9, -600e-12, -300e-12, -100e-12])
        self.assertEqual(vlock, 0.8025)

    def test_bad_output_fails(self):
        print("model step: garbled, missing, skipped and non-finite output must fail")
        for name in ("step_garbled.txt", "step_no_vlock.txt", "step_skipped.txt", "step_nan.txt"):
            with self.assertRaises(loop_model.ModelError, msg=name):
                loop_model.read_step((CASES / name).read_text())
        with self.assertRaises(loop_model.ModelError):
            loop_model.read_step("")


class ModelCall(unittest.TestCase):
    def call(self, script):
        with tempfile.TemporaryDirectory() as folder:
            program = Path(folder) / "txpll_model"
            program.write_text("#!/bin/sh\n" + script)
            program.chmod(0o755)
            return loop_model.run_step(Path(folder) / "params.txt", 4, 7, 0.887, 1e-9, 4, Path(folder) / "step.log",
                                       program=program)

    def test_known_output(self):
        print("model call: the step output of a stand-in program is read")
        errors, vlock = self.call(f"cat {CASES / 'step_good.txt'}\n")
        self.assertEqual(len(errors), 4)
        self.assertEqual(vlock, 0.8025)

    def test_small_step_arguments(self):
        print("model call: the small step and its cycle follow the six arguments")
        with tempfile.TemporaryDirectory() as folder:
            program = Path(folder) / "txpll_model"
            program.write_text(f"#!/bin/sh\necho \"$@\" > {folder}/args\ncat {CASES / 'step_good.txt'}\n")
            program.chmod(0o755)
            loop_model.run_step("params.txt", 4, 7, 0.887, 1e-9, 4, Path(folder) / "step.log",
                                small=(50e-12, 2), program=program)
            words = (Path(folder) / "args").read_text().split()
            with self.assertRaises(loop_model.ModelError):
                loop_model.run_step("params.txt", 4, 7, 0.887, 1e-9, 4, Path(folder) / "step.log",
                                    small=(50e-12, 4), program=program)
        self.assertEqual(words[:6], ["step", "params.txt", "4", "7", "0.887000", "1.000000e-09"])
        self.assertEqual(words[6:], ["4", "5.000000e-11", "2"])

    def test_failed_or_missing_program(self):
        print("model call: a program that fails, prints garbage or is missing must fail")
        with self.assertRaises(loop_model.ModelError):
            self.call(f"cat {CASES / 'step_good.txt'}\nexit 1\n")
        with self.assertRaises(loop_model.ModelError):
            self.call(f"cat {CASES / 'step_garbled.txt'}\n")
        with self.assertRaises(loop_model.ModelError):
            loop_model.run_step("params.txt", 4, 7, 0.887, 1e-9, 4, "/dev/null",
                                program=Path("/nonexistent/txpll_model"))


class Comparison(unittest.TestCase):
    MEASURED = np.array([-1e-9, -600e-12, -320e-12, -150e-12, -60e-12, -20e-12, -5e-12])

    def test_own_step_and_settled_cycle(self):
        print("comparison: share of the run's own step, up to the settled cycle")
        model = self.MEASURED.copy()
        model[2] += 50e-12
        model[6] += 400e-12
        share, step, settled = loop_model.compare_runs(self.MEASURED, model, 100e-12)
        self.assertAlmostEqual(step, 1e-9, places=18)
        self.assertEqual(settled, 4)
        self.assertAlmostEqual(share, 0.05, places=9)

    def test_halved_and_swapped_models(self):
        print("comparison: a halved model reads 50% and a sign-swapped one 200%")
        self.assertAlmostEqual(loop_model.compare_runs(self.MEASURED, self.MEASURED / 2, 100e-12)[0], 0.5, places=9)
        self.assertAlmostEqual(loop_model.compare_runs(self.MEASURED, -self.MEASURED, 100e-12)[0], 2.0, places=9)

    def test_unsettled_run_compares_every_cycle(self):
        print("comparison: a run that has not settled is compared to its end")
        measured = self.MEASURED[:3]
        model = measured + np.array([0.0, 10e-12, 30e-12])
        share, _, settled = loop_model.compare_runs(measured, model, 100e-12)
        self.assertEqual(settled, 2)
        self.assertAlmostEqual(share, 0.03, places=9)

    def test_lagging_first_edge_fails(self):
        print("comparison: a first error of the wrong sign must fail")
        with self.assertRaises(loop_model.ModelError):
            loop_model.compare_runs(-self.MEASURED, self.MEASURED, 100e-12)


class Worst(unittest.TestCase):
    def test_either_order(self):
        print("worst comparison: the larger share is picked first or last")
        self.assertEqual(loop_model.worst([("settling run", 0.08), ("ten cycles", 0.03)]), ("settling run", 0.08))
        self.assertEqual(loop_model.worst([("settling run", 0.03), ("ten cycles", 0.08)]), ("ten cycles", 0.08))

    def test_empty_or_nan_fails(self):
        print("worst comparison: none, or one that is not finite, must fail")
        with self.assertRaises(loop_model.ModelError):
            loop_model.worst([])
        with self.assertRaises(loop_model.ModelError):
            loop_model.worst([("whole run", float("nan"))])


class Realign(unittest.TestCase):
    def test_last_whole_count_before_reference(self):
        print("realign: the last whole count before the reference edge is taken")
        edges = [2.61e-9, 22.604e-9, 42.76e-9, 62.7e-9]
        self.assertAlmostEqual(loop.realigned_edge(edges, 28.55e-9), 22.604e-9, delta=1e-15)
        self.assertAlmostEqual(loop.realigned_edge(edges, 50e-9), 42.76e-9, delta=1e-15)

    def test_short_counts_are_not_whole(self):
        print("realign: a short count after the operating point is never taken")
        self.assertIsNone(loop.realigned_edge([0.97e-9, 7.61e-9, 27.61e-9], 20e-9))
        self.assertAlmostEqual(loop.realigned_edge([0.97e-9, 7.61e-9, 27.61e-9], 30e-9), 27.61e-9, delta=1e-15)

    def test_first_whole_count(self):
        print("realign: the first whole count after short counts is found")
        self.assertAlmostEqual(loop.first_whole_edge([0.97e-9, 7.61e-9, 27.61e-9, 47.6e-9]), 27.61e-9, delta=1e-15)
        self.assertAlmostEqual(loop.first_whole_edge([2.61e-9, 22.604e-9, 42.76e-9]), 22.604e-9, delta=1e-15)
        self.assertIsNone(loop.first_whole_edge([1e-9, 5e-9, 9e-9]))
        self.assertIsNone(loop.first_whole_edge([]))

    def test_no_edges(self):
        print("realign: no edges gives no alignment")
        self.assertIsNone(loop.realigned_edge([], 30e-9))
        self.assertIsNone(loop.realigned_edge([5e-9], 30e-9))


class FloorSettled(unittest.TestCase):
    """A ring that slows from 1.2018 to 1.2 GHz with a 0.15 us time constant, its floor gate
    kicked from 0.760 to 0.762 V within 0.1 ns of the start and falling back."""

    def record(self, stop=800e-9, tau=150e-9, step=20e-12, kick=2e-3):
        time = np.arange(0, stop, step)
        frequency = 1.2e9 * (1 + 1.5e-3 * np.exp(-time / tau))
        cycles = np.cumsum(frequency) * step
        ck = 0.9 + 0.9 * np.sin(2 * np.pi * cycles)
        gate = 0.760 + kick * np.exp(-time / tau) * (1 - np.exp(-time / 20e-12))
        return time, ck, gate

    def test_settled_gate_and_frequencies(self):
        print("floor settle: settled at 0.760 V, kicked by 2 mV, so later runs start at 0.758 V")
        found = loop.floor_settled(*self.record(), 0.9)
        self.assertAlmostEqual(found["gate"], 0.760, delta=20e-6)
        # mean of 2 mV exp(-t / 0.15 us) over 0.5 to 2 ns
        self.assertAlmostEqual(found["kick"], 1.983e-3, delta=5e-6)
        self.assertAlmostEqual(found["start_gate"], 0.75803, delta=5e-6)
        self.assertAlmostEqual(found["end_hz"] / 1.2e9, 1.0, delta=2e-5)
        self.assertGreater(found["start_hz"], found["end_hz"] * 1.001)

    def test_downward_kick(self):
        print("floor settle: a kick downwards raises the start voltage by as much")
        found = loop.floor_settled(*self.record(kick=-1e-3), 0.9)
        self.assertAlmostEqual(found["start_gate"], 0.76099, delta=1e-5)

    def test_still_drifting_fails(self):
        print("floor settle: a ring still drifting at its end, or a run too short, must fail")
        with self.assertRaises(loop.phase.MeasureError):
            loop.floor_settled(*self.record(tau=600e-9), 0.9)
        with self.assertRaises(loop.phase.MeasureError):
            loop.floor_settled(*self.record(stop=250e-9), 0.9)

    def test_stopped_ring_fails(self):
        print("floor settle: a ring that stops must fail")
        time, ck, gate = self.record()
        ck[time > 500e-9] = 0.0
        with self.assertRaises(loop.phase.MeasureError):
            loop.floor_settled(time, ck, gate, 0.9)


class ReferenceWave(unittest.TestCase):
    def crossings(self, lines, level=0.9):
        words = " ".join(line.lstrip("+ ") for line in lines[1:-1]).split()
        points = np.array([float(w) for w in words]).reshape(-1, 2)
        time, value = points[:, 0], points[:, 1]
        rising = np.nonzero((value[:-1] < level) & (value[1:] >= level))[0]
        return time[rising] + (level - value[rising]) * (time[rising + 1] - time[rising]) / (value[rising + 1] - value[rising])

    def test_edges_move_from_the_step_on(self):
        print("reference wave: edges every 20 ns, 50 ps later from cycle 3 on")
        lines = loop.reference_wave(27e-9, 6, 1.8, 3, 50e-12)
        self.assertEqual(lines[0], "vref refsrc 0 pwl(")
        self.assertEqual(lines[-1], "+ )")
        edges = self.crossings(lines)
        expected = 27e-9 + 100e-12 + 20e-9 * np.arange(6) + np.array([0, 0, 0, 50e-12, 50e-12, 50e-12])
        np.testing.assert_allclose(edges, expected, atol=1e-16)

    def test_earlier_step(self):
        print("reference wave: a negative step moves the edges earlier, only from its cycle on")
        edges = self.crossings(loop.reference_wave(27e-9, 4, 1.8, 1, -50e-12))
        np.testing.assert_allclose(np.diff(edges), [20e-9 - 50e-12, 20e-9, 20e-9], atol=1e-16)

    def test_bad_placement_fails(self):
        print("reference wave: a step outside the run, too large, or a late start must fail")
        for delay, cycles, cycle, step in ((27e-9, 6, 0, 50e-12), (27e-9, 6, 6, 50e-12),
                                           (27e-9, 6, 3, 9.8e-9), (-1e-9, 6, 3, 50e-12)):
            with self.assertRaises(loop.phase.MeasureError):
                loop.reference_wave(delay, cycles, 1.8, cycle, step)


class DetectorGrid(unittest.TestCase):
    def test_fine_points_about_the_static_phase(self):
        print("detector grid: every 10 ps within 100 ps of a 43 ps static phase, coarse points outside")
        grid = np.array(loop.detector_grid(43e-12, spacing=10e-12)) * 1e12
        fine = grid[(grid >= -60) & (grid <= 140)]
        np.testing.assert_allclose(fine, np.arange(-60, 141, 10), atol=1e-6)
        np.testing.assert_allclose(grid[grid < -60], [-1200, -800, -500, -300, -150], atol=1e-6)
        np.testing.assert_allclose(grid[grid > 140], [150, 300, 500], atol=1e-6)
        self.assertIn(0.0, loop.detector_grid(43e-12, spacing=10e-12))

    def test_twenty_picoseconds(self):
        print("detector grid: every 20 ps, centred on the nearest multiple, a coarse point half a spacing from the end dropped")
        grid = np.array(loop.detector_grid(43e-12, spacing=20e-12)) * 1e12
        fine = grid[(grid >= -60) & (grid <= 140)]
        np.testing.assert_allclose(fine, np.arange(-60, 141, 20), atol=1e-6)
        np.testing.assert_allclose(grid[grid < -60], [-1200, -800, -500, -300, -150], atol=1e-6)
        np.testing.assert_allclose(grid[grid > 140], [300, 500], atol=1e-6)

    def test_either_sign_and_zero_kept(self):
        print("detector grid: a negative static phase centres the fine points below zero, zero stays")
        grid = np.array(loop.detector_grid(-27e-12, spacing=10e-12)) * 1e12
        self.assertAlmostEqual(grid[grid > -150].min(), -130, places=6)
        self.assertAlmostEqual(grid[grid < 150].max(), 70, places=6)
        self.assertNotIn(-50.0, [round(g, 6) for g in grid if g < -130])
        far = loop.detector_grid(0.6e-9)
        self.assertIn(0.0, far)
        self.assertEqual(len(far), len(set(far)))

    def test_bad_static_phase_fails(self):
        print("detector grid: a static phase that is not finite or beyond 1 ns must fail")
        for static in (float("nan"), 2e-9, -2e-9):
            with self.assertRaises(loop.phase.MeasureError):
                loop.detector_grid(static)


class SmallStepRun(unittest.TestCase):
    """A 1 ns step that settles at cycle 4, lock at 40 ps, and the small step at cycle 50."""

    SETTLING = [-1000e-12, -600e-12, -320e-12, -150e-12, -60e-12, -20e-12] + [40e-12] * 44
    AFTER = [-50e-12, -30e-12, -12e-12, 0.0, 6e-12, 8e-12, 6e-12, 3e-12, 1e-12] + [0.0] * 41

    def test_settled_run(self):
        print("small step run: lock held before the step, the step read about its own mean")
        errors = self.SETTLING + [40e-12 + e for e in self.AFTER]
        found = loop.small_step_figures(errors, start=50)
        self.assertEqual(found["settled"], 7)
        self.assertAlmostEqual(found["overshoot"], 0.16, places=9)

    def test_late_lock_fails(self):
        print("small step run: a 1 ns step outside 100 ps at cycle 30, inside the window, must fail")
        settling = list(self.SETTLING)
        settling[30] = -120e-12
        with self.assertRaises(loop.phase.MeasureError):
            loop.small_step_figures(settling + [40e-12 + e for e in self.AFTER], start=50)
        settling[30] = 40e-12
        settling[29] = -120e-12
        self.assertEqual(loop.small_step_figures(settling + [40e-12 + e for e in self.AFTER], start=50)["settled"], 7)


if __name__ == "__main__":
    unittest.main()
