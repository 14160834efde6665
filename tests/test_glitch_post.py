"""Tests of the glitch bench's measurement script on synthetic outputs."""

import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "bench", "glitch_post.py")
CASES = os.path.join(ROOT, "tests", "cases", "glitch")


def run(case, *options, environment=None):
    command = [sys.executable, SCRIPT]
    if case is not None:
        command += ["--dir", os.path.join(CASES, case)]
    command += list(options)
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT, env=environment)


def figures(case):
    result = run(case, "--phases", "2")
    if result.returncode != 0:
        raise AssertionError("%s failed: %s" % (case, result.stderr))
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split("=")
        values[name.strip()] = float(value)
    return values


class KnownAnswer(unittest.TestCase):

    def test_clean_gating(self):
        print("checking clean gating", file=sys.stderr)
        values = figures("clean")
        # outn low pulses are 400 - 4 + 2 ps of an 800 ps period
        self.assertAlmostEqual(values["min_pulse_pct"], 49.75, delta=0.05)
        self.assertAlmostEqual(values["outbuf_ma"], 1.5, delta=0.01)
        self.assertAlmostEqual(values["ck_to_out_ps"], 300, delta=0.5)
        self.assertAlmostEqual(values["out_skew_ps"], 4, delta=0.2)
        self.assertAlmostEqual(values["edge_ps"], 30, delta=0.5)

    def test_runts_on_each_output_and_level(self):
        expected = {
            "runt_outp_high": 15.0,
            "runt_outp_low": 11.25,
            "runt_outn_high": 8.75,
            "runt_outn_low": 13.75,
        }
        for case, answer in expected.items():
            with self.subTest(case=case):
                print("checking " + case, file=sys.stderr)
                self.assertAlmostEqual(figures(case)["min_pulse_pct"], answer, delta=0.1)

    def test_runt_under_half_supply(self):
        print("checking a runt that stays under half the supply", file=sys.stderr)
        self.assertEqual(figures("runt_partial")["min_pulse_pct"], 0)


class PowerUp(unittest.TestCase):

    def test_clean_power_up(self):
        print("checking a clean power-up", file=sys.stderr)
        self.assertEqual(figures("clean")["powerup_edges"], 0)

    def test_edges_on_one_and_both_outputs(self):
        expected = {"powerup_outp": 2, "powerup_both": 6, "powerup_en_low": 2}
        for case, answer in expected.items():
            with self.subTest(case=case):
                print("checking " + case, file=sys.stderr)
                self.assertEqual(figures(case)["powerup_edges"], answer)

    def test_rising_supply_is_not_counted(self):
        print("checking a pulse while the supply is still low", file=sys.stderr)
        self.assertEqual(figures("powerup_supply_low")["powerup_edges"], 0)


class WorstOfSeveral(unittest.TestCase):

    def test_shortest_runt_in_either_order(self):
        for case in ("two_runts_short_first", "two_runts_short_last"):
            with self.subTest(case=case):
                print("checking " + case, file=sys.stderr)
                self.assertAlmostEqual(figures(case)["min_pulse_pct"], 10.0, delta=0.1)

    def test_longest_delay_in_either_order(self):
        for case in ("delay_late_first", "delay_late_last"):
            with self.subTest(case=case):
                print("checking " + case, file=sys.stderr)
                self.assertAlmostEqual(figures(case)["ck_to_out_ps"], 340, delta=0.5)

    def test_skew_keeps_sign_of_the_worst_edge(self):
        print("checking skew on the falling edge", file=sys.stderr)
        self.assertAlmostEqual(figures("skew_fall_worse")["out_skew_ps"], -6, delta=0.2)
        self.assertAlmostEqual(figures("clean")["out_skew_ps"], 4, delta=0.2)

    def test_slowest_edge_on_either_output(self):
        print("checking edge rates", file=sys.stderr)
        self.assertAlmostEqual(figures("edge_outp_slower")["edge_ps"], 36, delta=0.5)
        self.assertAlmostEqual(figures("clean")["edge_ps"], 30, delta=0.5)


class BadInput(unittest.TestCase):

    def assert_fails(self, case, *options):
        result = run(case, *options)
        self.assertNotEqual(result.returncode, 0, "%s passed" % case)
        self.assertNotIn("min_pulse_pct", result.stdout)

    def test_broken_files(self):
        for case in ("garbled", "missing_column", "nan", "no_such_case"):
            with self.subTest(case=case):
                print("checking that %s fails" % case, file=sys.stderr)
                self.assert_fails(case, "--phases", "2")

    def test_broken_circuits(self):
        for case in ("one_pulse", "no_toggle", "not_gated", "same_polarity", "enable_late", "enable_never"):
            with self.subTest(case=case):
                print("checking that %s fails" % case, file=sys.stderr)
                self.assert_fails(case, "--phases", "2")

    def test_too_few_phases_for_the_bench(self):
        print("checking the default of 16 phases", file=sys.stderr)
        self.assert_fails("clean")

    def test_empty_file(self):
        print("checking an empty file", file=sys.stderr)
        with tempfile.TemporaryDirectory() as folder:
            open(os.path.join(folder, "glitch.txt"), "w").close()
            result = subprocess.run([sys.executable, SCRIPT, "--dir", folder, "--phases", "2"],
                                    capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)

    def test_no_run_folder(self):
        print("checking a missing run folder", file=sys.stderr)
        environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        result = run(None, "--phases", "2", environment=environment)
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
