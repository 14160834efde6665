# Bench library tests

import math
import os
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
from benchlib import MeasureError, model_program, params, spice, waves  # noqa: E402

CASES = ROOT / "tests" / "cases" / "benchlib"
LEVEL = 0.9


class Crossings(unittest.TestCase):
    def test_ramp_interpolated(self):
        print("benchlib: crossings on a ramp, rising and falling apart")
        time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
        value = np.array([0.0, 0.4, 1.2, 0.2, 0.0])
        np.testing.assert_allclose(waves.crossings(time, value, LEVEL), [1.625])
        np.testing.assert_allclose(waves.crossings(time, value, LEVEL, rising=False), [2.3])

    def test_clock_edges(self):
        print("benchlib: rising and falling edges of a 1 GHz clock")
        time = np.arange(0, 4.01e-9, 10e-12)
        value = 0.9 + 0.9 * np.sin(2 * math.pi * 1e9 * time + 0.1)
        rising = waves.crossings(time, value, LEVEL)
        falling = waves.crossings(time, value, LEVEL, rising=False)
        self.assertEqual((len(rising), len(falling)), (4, 4))
        np.testing.assert_allclose(np.diff(rising), 1e-9, atol=1e-14)
        self.assertAlmostEqual(falling[0], (math.pi - 0.1) / (2 * math.pi * 1e9), delta=1e-14)
        self.assertAlmostEqual(rising[0], (2 * math.pi - 0.1) / (2 * math.pi * 1e9), delta=1e-14)

    def test_sample_on_the_level(self):
        print("benchlib: a wave through a sample on the level crosses once, at that sample, either way")
        time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
        value = np.array([0.0, 0.9, 1.8, 1.8, 0.9, 0.0])
        np.testing.assert_allclose(waves.crossings(time, value, LEVEL), [1.0])
        np.testing.assert_allclose(waves.crossings(time, value, LEVEL, rising=False), [4.0])

    def test_touch_is_no_crossing(self):
        print("benchlib: a wave that only touches the level crosses neither way, from below or above")
        time = np.arange(5.0)
        for value in ([0.0, 0.5, 0.9, 0.5, 0.0], [1.8, 1.2, 0.9, 1.2, 1.8], [0.0, 0.9, 0.9, 0.9, 0.0]):
            for rising in (True, False):
                with self.subTest(value=value, rising=rising):
                    self.assertEqual(len(waves.crossings(time, np.array(value), LEVEL, rising)), 0)

    def test_bad_input_fails(self):
        print("benchlib: unequal lengths and values that are not finite fail")
        with self.assertRaises(MeasureError):
            waves.crossings([0, 1, 2], [0, 1.8], LEVEL)
        with self.assertRaises(MeasureError):
            waves.crossings([0, 1, 2], [0, math.nan, 1.8], LEVEL)


class Pulses(unittest.TestCase):
    def setUp(self):
        self.time = np.array([0, 1, 1.1, 2, 2.1, 3, 3.1, 4, 4.5, 6]) * 1e-9
        self.value = np.array([0, 0, 1.8, 1.8, 0, 0, 1.8, 1.8, 0, 0])

    def test_two_pulses(self):
        print("benchlib: two pulses of 1.0 and 1.2 ns")
        found = waves.pulses(self.time, self.value, LEVEL, 0, 6e-9)
        self.assertEqual(len(found), 2)
        self.assertAlmostEqual(found[0][0] * 1e9, 1.05, places=9)
        self.assertAlmostEqual((found[0][1] - found[0][0]) * 1e9, 1.0, places=9)
        self.assertAlmostEqual((found[1][1] - found[1][0]) * 1e9, 1.2, places=9)

    def test_one_pulse_refuses_two(self):
        print("benchlib: one_pulse with two pulses in the window fails")
        with self.assertRaises(MeasureError):
            waves.one_pulse(self.time, self.value, LEVEL, 0, 6e-9, "up")
        rise, fall = waves.one_pulse(self.time, self.value, LEVEL, 0, 2.5e-9, "up")
        self.assertAlmostEqual((fall - rise) * 1e9, 1.0, places=9)

    def test_cut_or_uncovered_window_fails(self):
        print("benchlib: a window that cuts a pulse or lies beyond the wave fails")
        with self.assertRaises(MeasureError):
            waves.pulses(self.time, self.value, LEVEL, 0, 1.5e-9)
        with self.assertRaises(MeasureError):
            waves.pulses(self.time, self.value, LEVEL, 0, 7e-9)

    def test_overlap_both_orders(self):
        print("benchlib: overlap in both orders, and a miss")
        self.assertAlmostEqual(waves.overlap((0, 3), (1, 5)), 2)
        self.assertAlmostEqual(waves.overlap((1, 5), (0, 3)), 2)
        self.assertAlmostEqual(waves.overlap((0, 1), (2, 3)), -1)

    def test_integral(self):
        print("benchlib: integral of the two pulses, and over a window inside a sample step")
        self.assertAlmostEqual(waves.integral(self.time, self.value, 0, 6e-9) * 1e9, 1.8 * 2.2,
                               places=9)
        self.assertAlmostEqual(waves.integral(self.time, self.value, 1.5e-9, 1.7e-9) * 1e9, 1.8 * 0.2, places=9)
        self.assertAlmostEqual(waves.integral(self.time, -self.value, 1.5e-9, 1.7e-9) * 1e9, -1.8 * 0.2, places=9)
        with self.assertRaises(MeasureError):
            waves.integral(self.time, self.value, 0, 7e-9)

    def test_first_after_and_last_before(self):
        print("benchlib: the edge after and before a time, and none")
        edges = np.array([1.0, 2.0, 3.0])
        self.assertEqual(waves.first_after(edges, 2.0), 3.0)
        self.assertEqual(waves.last_before(edges, 2.0), 1.0)
        with self.assertRaises(MeasureError):
            waves.first_after(edges, 3.0)
        with self.assertRaises(MeasureError):
            waves.last_before(edges, 1.0)


class ParameterFile(unittest.TestCase):
    def test_round_trip(self):
        print("benchlib: parameter file written and read back")
        found = {"corner": "ff_cold", "vdd_v": 1.89, "ring_vctrl_v": [0.4, 0.9], "div_strobes_r0": 1,
                 "pfd_charge_c": np.array([-2.5e-14, 3e-15])}
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "params.txt"
            params.write_params(path, found, "make model-params")
            lines = path.read_text().splitlines()
            read = params.read_params(path)
        self.assertEqual(lines, ["# Generated by make model-params", "corner ff_cold", "vdd_v 1.89",
                                 "ring_vctrl_v 0.4 0.9", "div_strobes_r0 1", "pfd_charge_c -2.5e-14 3e-15"])
        self.assertEqual(read["corner"], "ff_cold")
        self.assertEqual(read["ring_vctrl_v"], [0.4, 0.9])
        self.assertEqual(read["div_strobes_r0"], [1.0])
        self.assertEqual(read["pfd_charge_c"], [-2.5e-14, 3e-15])

    def test_read_good(self):
        print("benchlib: a parameter file written by hand")
        found = params.read_params(CASES / "params" / "good.txt")
        self.assertEqual(found["corner"], "ss_hot")
        self.assertEqual(found["ring_band_7_hz"], [6.5e8, 1.15e9, 1.4e9])

    def test_bad_files_fail(self):
        for name in ("missing_value", "garbled", "duplicate", "not_finite", "absent"):
            print(f"benchlib: parameter file '{name}' fails")
            with self.subTest(name=name), self.assertRaises(MeasureError):
                params.read_params(CASES / "params" / f"{name}.txt")

    def test_bad_values_refused(self):
        print("benchlib: empty, not finite, badly named, two-word and text values are not written")
        for found in ({"vdd_v": math.nan}, {"ring_vctrl_v": []}, {"Bad-Name": 1}, {"corner": "two words"},
                      {"div_delay_s": "fast"}):
            with self.subTest(params=found), self.assertRaises(MeasureError):
                params.format_params(found, "test")


class ModelFigures(unittest.TestCase):
    def test_reads_whole_lines_only(self):
        print("benchlib: model figure lines")
        text = "coldstart ratio 0 (N = 16): cold_start_us_r0 = 7.160\ncold_start_us = 7.76\n  vlock_v = -0.5 \n"
        self.assertEqual(model_program.figures(text), {"cold_start_us": 7.76, "vlock_v": -0.5})

    def test_bad_figures_fail(self):
        for text in ("holdover_drift_pct = 1.2.3\n", "phase_margin_min_deg = nan\n", "crossover_hz = inf\n",
                     "ring_lag_s = -inf\n", "cold_start_us = 7\ncold_start_us = 8\n"):
            print(f"benchlib: model output {text.strip()!r} fails")
            with self.subTest(text=text), self.assertRaises(MeasureError):
                model_program.figures(text)


class ModelCall(unittest.TestCase):
    def call(self, script, arguments=("step", "params.txt", 4)):
        with tempfile.TemporaryDirectory() as folder:
            program = Path(folder) / "txpll_model"
            program.write_text("#!/bin/sh\n" + script)
            program.chmod(0o755)
            log_path = Path(folder) / "model.log"
            try:
                return model_program.call(list(arguments), log_path, program)
            finally:
                self.log = log_path.read_text() if log_path.exists() else None

    def test_output_and_log(self):
        print("benchlib: a model call returns its output and logs its command, output and errors")
        text = self.call('echo "vlock_v = 0.8025"\necho "$@" >&2\n')
        self.assertEqual(text, "vlock_v = 0.8025\n")
        lines = self.log.splitlines()
        self.assertTrue(lines[0].endswith("txpll_model step params.txt 4"))
        self.assertEqual(lines[1:], ["vlock_v = 0.8025", "step params.txt 4"])

    def test_failed_or_missing_program(self):
        print("benchlib: a model call that exits with 1 or 2, or a missing program, fails")
        for status in (1, 2):
            with self.assertRaises(MeasureError):
                self.call(f'echo "vlock_v = 0.8"\nexit {status}\n')
            self.assertIn("vlock_v = 0.8", self.log)
        with self.assertRaises(MeasureError):
            model_program.call(["check", "params.txt"], os.devnull, Path("/nonexistent/txpll_model"))


class Runner(unittest.TestCase):
    def test_clean_log_passes(self):
        print("benchlib: a clean log with a recovered gmin step passes")
        self.assertIsNone(spice.failure(0, (CASES / "logs" / "good.log").read_text(), CASES))

    def test_fatal_logs_fail(self):
        for name in ("timestep", "singular", "error", "aborted", "interrupted", "fatal"):
            print(f"benchlib: log '{name}' fails although ngspice exited with 0")
            with self.subTest(name=name):
                reason = spice.failure(0, (CASES / "logs" / f"{name}.log").read_text(), CASES)
                self.assertIsNotNone(reason)

    def test_status_and_outputs(self):
        print("benchlib: a non-zero exit, and a missing or empty output, fail")
        text = (CASES / "logs" / "good.log").read_text()
        self.assertIsNotNone(spice.failure(1, text, CASES))
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "empty.dat").write_text("")
            (Path(folder) / "full.dat").write_text("time v(a)\n0 0\n")
            self.assertIsNone(spice.failure(0, text, folder, ["full.dat"]))
            self.assertIsNotNone(spice.failure(0, text, folder, ["full.dat", "empty.dat"]))
            self.assertIsNotNone(spice.failure(0, text, folder, ["none.dat"]))

    def test_outputs_of_a_deck(self):
        print("benchlib: the output files of a deck's control lines")
        deck = "\n".join(["* deck", "vwrite a 0 1", ".control", "op", "print i(vhold) > held.op",
                          "tran 1p 1n", "wrdata ring_1.dat v(ck)", "write all.raw", "echo done", ".endc"])
        self.assertEqual(spice.outputs(deck), ["held.op", "ring_1.dat", "all.raw"])


class Printed(unittest.TestCase):
    def test_known_values(self):
        print("benchlib: ngspice print lines read by name")
        text = "Circuit: * bias\nv(vmid) = 8.9643682758e-01\n i(vhold) = -4.03e-13 \n"
        self.assertEqual(spice.printed(text, ["i(vhold)", "v(vmid)"]), {"i(vhold)": -4.03e-13, "v(vmid)": 0.89643682758})

    def test_missing_repeated_or_garbled_fails(self):
        for text in ("nothing here\n", "v(vmid) = 0.9\nv(vmid) = 0.8\n", "v(vmid) = 0.9x\n", "v(vmid) = nan\n"):
            print(f"benchlib: print output {text.strip()!r} fails")
            with self.subTest(text=text), self.assertRaises(MeasureError):
                spice.printed(text, ["v(vmid)"])


class RunnerCalls(unittest.TestCase):
    def setUp(self):
        self.path = os.environ["PATH"]
        os.environ["PATH"] = f"{CASES / 'bin'}{os.pathsep}{self.path}"
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        os.environ["PATH"] = self.path
        self.folder.cleanup()

    def deck(self, *fake):
        return "\n".join(["* test", *[f"* fake {line}" for line in fake], ".control", "wrdata out.dat v(a)",
                          ".endc", ".end", ""])

    def test_good_run(self):
        print("benchlib: a run that writes its table and a clean log passes")
        text, spent = spice.run(self.folder.name, "good", self.deck("log good.log", "write out.dat"))
        self.assertIn("Source stepping completed", text)
        self.assertGreaterEqual(spent, 0)
        self.assertTrue((Path(self.folder.name) / "good.sp").is_file())

    def test_failed_runs(self):
        cases = {"status": ("log good.log", "write out.dat", "status 1"),
                 "timestep": ("log timestep.log", "write out.dat"),
                 "no table": ("log good.log",)}
        for name, fake in cases.items():
            print(f"benchlib: run with '{name}' fails")
            with self.subTest(name=name), self.assertRaises(spice.SpiceError):
                spice.run(self.folder.name, "bad", self.deck(*fake))

    def test_stale_table_removed(self):
        print("benchlib: a table left by an earlier run cannot pass for this run's")
        spice.run(self.folder.name, "first", self.deck("log good.log", "write out.dat"))
        with self.assertRaises(spice.SpiceError):
            spice.run(self.folder.name, "second", self.deck("log good.log"))
        self.assertFalse((Path(self.folder.name) / "out.dat").exists())

    def test_counted_cpu(self):
        print("benchlib: run_counted adds each run's CPU to its name, a failed run's too")
        cpu = {"good": 5.0}
        spice.run_counted(cpu, self.folder.name, "good", self.deck("log good.log", "write out.dat"))
        self.assertGreaterEqual(cpu["good"], 5.0)
        with self.assertRaises(spice.SpiceError):
            spice.run_counted(cpu, self.folder.name, "bad", self.deck("log timestep.log", "write out.dat"))
        self.assertIn("bad", cpu)
        self.assertEqual(sorted(cpu), ["bad", "good"])

    def test_missing_simulator(self):
        print("benchlib: a missing simulator fails")
        os.environ["PATH"] = "/nonexistent"
        with self.assertRaises(spice.SpiceError):
            spice.run(self.folder.name, "none", self.deck("log good.log"))


if __name__ == "__main__":
    unittest.main()
