# Tests of the osc bench figures

import math
import os
import subprocess
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "osc")
SCRIPT = os.path.join(ROOT, "bench", "osc_post.py")
sys.path.insert(0, os.path.join(ROOT, "bench"))

import osc_post  # noqa: E402

# Figures of the known case, worked out by hand in make_cases.py
KNOWN = {
    "band_low_ghz": 0.72,
    "band_high_ghz": 3.8,
    "overlap_min_pct": 100 * ((1.9 / 0.9) * (1.5 / 1.6) - 1),
    "floor_min_ghz": 0.4,
    "duty_min_pct": 47.0,
    "duty_max_pct": 50.0,
    "kvco_1p2_ghz_per_v": 2 / 2.3,
    "band_1p2": 13,
    "vctrl_1p2": 0.88,
    "supply_1p2_ma": 1.44,
}


def run(case):
    """Run the script as the bench does; return its exit code and figures."""
    environment = dict(os.environ, SIGNOFF_DIR=os.path.join(CASES, case))
    result = subprocess.run([sys.executable, SCRIPT], cwd=ROOT, env=environment, capture_output=True, text=True)
    values = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name.strip()] = float(value)
    return result.returncode, values


class KnownTable(unittest.TestCase):
    def test_known(self):
        print("osc_post on the known case")
        code, values = run("known")
        self.assertEqual(code, 0)
        self.assertEqual(set(values), set(KNOWN))
        for name, expected in KNOWN.items():
            self.assertAlmostEqual(values[name], expected, delta=1e-3, msg=name)

    def test_gap_is_negative(self):
        print("osc_post on a table with a gap at the 8/9 seam")
        code, values = run("gap")
        self.assertEqual(code, 0)
        self.assertAlmostEqual(values["overlap_min_pct"], -20.0, delta=1e-3)

    def test_no_band_reaches_target(self):
        print("osc_post on a table whose bands all stay below 1.2 GHz")
        code, values = run("slow")
        self.assertEqual(code, 0)
        self.assertLess(values["band_high_ghz"], 1.2)
        self.assertTrue(math.isnan(values["kvco_1p2_ghz_per_v"]))
        self.assertTrue(math.isnan(values["band_1p2"]))


class BrokenTable(unittest.TestCase):
    def test_missing_band(self):
        print("osc_post on a table without band 15")
        code, values = run("short")
        self.assertNotEqual(code, 0)
        self.assertNotIn("band_low_ghz", values)

    def test_missing_end_point(self):
        print("osc_post on a table without the 1.4 V point")
        code, values = run("nohigh")
        self.assertNotEqual(code, 0)
        self.assertNotIn("band_high_ghz", values)

    def test_missing_file(self):
        print("osc_post on a folder without a table")
        code, _ = run("no_such_case")
        self.assertNotEqual(code, 0)


class Seams(unittest.TestCase):
    def bands(self, edges):
        """Bands from (f at 0.4 V, f at 1.4 V) pairs, fastest first."""
        return {band: {0.4: (low, 1.0, 0.5), 0.9: ((low + high) / 2, 1.0, 0.5), 1.4: (high, 1.0, 0.5)}
                for band, (low, high) in enumerate(edges)}

    def test_only_seams_in_range_count(self):
        print("seams outside 0.8 to 1.2 GHz are left out")
        edges = [(2.0, 3.0), (1.5, 2.1), (1.1, 1.6), (0.85, 1.2), (0.7, 0.9), (0.4, 0.6)]
        edges += [(0.3, 0.5)] * (osc_post.BANDS - len(edges))
        pairs = dict(osc_post.overlaps(self.bands(edges)))
        self.assertEqual(sorted(pairs), [2, 3])
        self.assertAlmostEqual(pairs[2], 100 * (1.2 - 1.1) / 1.1)
        self.assertAlmostEqual(pairs[3], 100 * (0.9 - 0.85) / 0.85)

    def test_crossing_interpolates(self):
        print("the 1.2 GHz crossing is interpolated within its control step")
        curve = {0.8: (1.0, 1.0, 0.5), 0.9: (1.1, 1.2, 0.5), 1.0: (1.3, 1.4, 0.5)}
        vctrl, gain, supply = osc_post.crossing(curve)
        self.assertAlmostEqual(vctrl, 0.95)
        self.assertAlmostEqual(gain, 2.0)
        self.assertAlmostEqual(supply, 1.3)


if __name__ == "__main__":
    unittest.main()
