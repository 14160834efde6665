# Tests of the limit bench figures

import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "limit")
SCRIPT = os.path.join(ROOT, "bench", "limit_post.py")


def run(folder, environment=None):
    """Run the script as the bench does; return its exit code and figures."""
    if environment is None:
        environment = dict(os.environ, SIGNOFF_DIR=folder)
    result = subprocess.run([sys.executable, SCRIPT], cwd=ROOT, env=environment, capture_output=True, text=True)
    values = {}
    for line in result.stdout.splitlines():
        if "=" in line:
            name, value = line.split("=")
            values[name.strip()] = float(value)
    return result.returncode, values


class KnownWaveforms(unittest.TestCase):
    def check(self, case, expected):
        print(f"limit_post on the {case} case")
        code, values = run(os.path.join(CASES, case))
        self.assertEqual(code, 0)
        self.assertEqual(set(values), set(expected))
        for name, answer in expected.items():
            self.assertAlmostEqual(values[name], answer, delta=0.5, msg=name)

    def test_up_side_worse(self):
        self.check("up_worse", {"up_locked_ps": 420, "dn_locked_ps": 400, "up_limited_ps": 600,
                                "dn_limited_ps": 650, "margin_ps": 180})

    def test_dn_side_worse(self):
        self.check("dn_worse", {"up_locked_ps": 400, "dn_locked_ps": 420, "up_limited_ps": 650,
                                "dn_limited_ps": 600, "margin_ps": 180})

    def test_locked_pulse_cut(self):
        self.check("cut", {"up_locked_ps": 600, "dn_locked_ps": 400, "up_limited_ps": 600,
                           "dn_limited_ps": 650, "margin_ps": 0})


class BadInput(unittest.TestCase):
    def fails(self, folder):
        code, values = run(folder)
        self.assertNotEqual(code, 0)
        self.assertEqual(values, {})

    def test_broken_cases(self):
        for case in ("swapped", "short", "flat", "nocolumn", "garbled"):
            with self.subTest(case=case):
                print(f"limit_post on the {case} case")
                self.fails(os.path.join(CASES, case))

    def test_missing_and_empty_file(self):
        print("limit_post with no waveform file and with an empty one")
        with tempfile.TemporaryDirectory() as folder:
            self.fails(folder)
            open(os.path.join(folder, "limit.dat"), "w").close()
            self.fails(folder)

    def test_no_folder(self):
        print("limit_post without SIGNOFF_DIR")
        environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        code, values = run(None, environment)
        self.assertNotEqual(code, 0)
        self.assertEqual(values, {})


if __name__ == "__main__":
    unittest.main()
