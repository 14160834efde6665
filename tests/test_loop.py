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
            saved = loop_model.MODEL
            loop_model.MODEL = program
            try:
                return loop_model.run_step(Path(folder) / "params.txt", 4, 7, 0.887, 1e-9, 4, Path(folder) / "step.log")
            finally:
                loop_model.MODEL = saved

    def test_known_output(self):
        print("model call: the step output of a stand-in program is read")
        errors, vlock = self.call(f"cat {CASES / 'step_good.txt'}\n")
        self.assertEqual(len(errors), 4)
        self.assertEqual(vlock, 0.8025)

    def test_failed_or_missing_program(self):
        print("model call: a program that fails, prints garbage or is missing must fail")
        with self.assertRaises(loop_model.ModelError):
            self.call(f"cat {CASES / 'step_good.txt'}\nexit 1\n")
        with self.assertRaises(loop_model.ModelError):
            self.call(f"cat {CASES / 'step_garbled.txt'}\n")
        saved = loop_model.MODEL
        loop_model.MODEL = Path("/nonexistent/txpll_model")
        try:
            with self.assertRaises(loop_model.ModelError):
                loop_model.run_step("params.txt", 4, 7, 0.887, 1e-9, 4, "/dev/null")
        finally:
            loop_model.MODEL = saved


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


class ParameterFile(unittest.TestCase):
    def test_written_lines(self):
        print("parameter file: command line first, then one name and its values a line")
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "params.txt"
            loop_model.write_params(path, {"corner": "tt", "vdd_v": 1.8, "ring_vctrl_v": [0.8, 0.9, 1.0]},
                                    "make -s loop-bench")
            lines = path.read_text().splitlines()
        self.assertEqual(lines, ["# generated by make -s loop-bench", "corner tt", "vdd_v 1.8",
                                 "ring_vctrl_v 0.8 0.9 1"])

    def test_missing_value_fails(self):
        print("parameter file: an empty or non-finite value must fail")
        with tempfile.TemporaryDirectory() as folder:
            for value in ([], [float("nan")]):
                with self.assertRaises(loop_model.ModelError):
                    loop_model.write_params(Path(folder) / "params.txt", {"div_delay_s": value}, "test")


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


if __name__ == "__main__":
    unittest.main()
