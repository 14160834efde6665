# Tests of the pfd bench figures

import os
import subprocess
import sys
import tempfile
import unittest

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "pfd")
SCRIPT = os.path.join(ROOT, "bench", "pfd_post.py")
sys.path.insert(0, os.path.join(ROOT, "bench"))

import pfd_post  # noqa: E402

# Figures of the known case, from the widths that make_cases.py writes
KNOWN = {
    "reset_ps": 210.0,
    "net_m50_ps": -45.0,
    "net_m10_ps": -7.0,
    "net_zero_ps": 2.0,
    "net_p10_ps": 9.0,
    "net_p50_ps": 56.0,
    "deadzone_ps": 2.0,
    "linearity_ps": 4.0,
    "limited_pulse_ns": 0.7,
    "unlimited_pulse_ns": 20.25,
    "missing_edge_charge_fc": -42.0,
    "supply_ua": 31.5,
}


def run(folder):
    """Run the script as the bench does; return its exit code and figures."""
    environment = dict(os.environ, SIGNOFF_DIR=folder)
    result = subprocess.run([sys.executable, SCRIPT], cwd=ROOT, env=environment, capture_output=True, text=True)
    values = {}
    for line in result.stdout.splitlines():
        if "=" in line:
            name, value = line.split("=")
            values[name.strip()] = float(value)
    return result.returncode, values, result.stdout


class KnownWaveforms(unittest.TestCase):
    def check(self, case):
        print(f"pfd_post on the {case} case")
        code, values, _ = run(os.path.join(CASES, case))
        self.assertEqual(code, 0)
        self.assertEqual(set(values), set(KNOWN))
        for name, expected in KNOWN.items():
            tolerance = 1e-3 if name.endswith("_ns") else 0.05
            self.assertAlmostEqual(values[name], expected, delta=tolerance, msg=name)

    def test_known(self):
        self.check("known")

    def test_swapped_reset_edges(self):
        self.check("swapped")


class BadInput(unittest.TestCase):
    def fails(self, folder):
        code, values, stdout = run(folder)
        self.assertNotEqual(code, 0)
        self.assertEqual(values, {}, stdout)

    def test_missing_file(self):
        print("pfd_post with no waveform file")
        with tempfile.TemporaryDirectory() as folder:
            self.fails(folder)

    def test_empty_file(self):
        print("pfd_post with an empty waveform file")
        with tempfile.TemporaryDirectory() as folder:
            open(os.path.join(folder, "pfd.dat"), "w").close()
            self.fails(folder)

    def test_garbled(self):
        print("pfd_post on the garbled case")
        self.fails(os.path.join(CASES, "garbled"))

    def test_missing_column(self):
        print("pfd_post on the nocolumn case")
        self.fails(os.path.join(CASES, "nocolumn"))

    def test_short_run(self):
        print("pfd_post on the short case")
        self.fails(os.path.join(CASES, "short"))

    def test_flat_dn(self):
        print("pfd_post on the flat case")
        self.fails(os.path.join(CASES, "flat"))

    def test_no_folder(self):
        print("pfd_post without SIGNOFF_DIR")
        environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        result = subprocess.run([sys.executable, SCRIPT], cwd=ROOT, env=environment, capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)


class Helpers(unittest.TestCase):
    def test_deadzone(self):
        print("pfd_post dead zone estimate")
        self.assertAlmostEqual(pfd_post.deadzone({-10: -10.0, 10: 10.0}), 0.0)
        self.assertAlmostEqual(pfd_post.deadzone({-10: -4.0, 10: 4.0}), 6.0)
        self.assertAlmostEqual(pfd_post.deadzone({-10: 0.0, 10: 0.0}), 10.0)

    def test_linearity_both_signs(self):
        print("pfd_post linearity in both signs")
        gain = {-50: -50.0, -10: -10.0, 0: 0.0, 10: 10.0, 50: 50.0}
        self.assertAlmostEqual(pfd_post.linearity(gain), 0.0)
        self.assertAlmostEqual(pfd_post.linearity({**gain, 50: 53.0, -50: -48.0}), 3.0)
        self.assertAlmostEqual(pfd_post.linearity({**gain, 50: 52.0, -50: -53.0}), 3.0)


if __name__ == "__main__":
    unittest.main()
