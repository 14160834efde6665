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


def slope(band):
    return 2 / (1 + 0.1 * band)


# Figures of the known case, worked out by hand in make_cases.py
KNOWN = {
    "band_low_ghz": 0.72,
    "band_high_ghz": 3.8,
    "overlap_min_pct": 100 * ((1.9 / 0.9) * (1.5 / 1.6) - 1),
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

    def test_slow_bands(self):
        print("osc_post on a table whose bands all stay below 1.2 GHz")
        code, values = run("slow")
        self.assertEqual(code, 0)
        self.assertAlmostEqual(values["band_high_ghz"], 0.95, delta=1e-4)
        self.assertAlmostEqual(values["band_low_ghz"], 0.18, delta=1e-4)


class WorstPick(unittest.TestCase):
    def test_low_edge_in_inner_band(self):
        print("osc_post finds the low edge in band 14")
        code, values = run("low_inner")
        self.assertEqual(code, 0)
        self.assertAlmostEqual(values["band_low_ghz"], 0.7 * 0.9 * slope(14), delta=1e-4)

    def test_high_edge_in_inner_band(self):
        print("osc_post finds the high edge in band 1")
        code, values = run("high_inner")
        self.assertEqual(code, 0)
        self.assertAlmostEqual(values["band_high_ghz"], 1.2 * 1.9 * slope(1), delta=1e-4)

    def test_worst_seam_after_the_first(self):
        print("osc_post finds the worst seam at 7/8")
        code, values = run("seam_inner")
        self.assertEqual(code, 0)
        expected = 100 * (0.5 * 1.9 * slope(8) / (0.9 * slope(7)) - 1)
        self.assertAlmostEqual(values["overlap_min_pct"], expected, delta=1e-3)


class BrokenTable(unittest.TestCase):
    def refused(self, case):
        print(f"osc_post refuses the {case} case")
        code, values = run(case)
        self.assertNotEqual(code, 0)
        self.assertEqual(values, {})

    def test_missing_band(self):
        self.refused("short")

    def test_missing_end_point(self):
        self.refused("nohigh")

    def test_failed_measure(self):
        self.refused("failed")

    def test_point_twice(self):
        self.refused("twice")

    def test_garbled(self):
        self.refused("garbled")

    def test_missing_file(self):
        self.refused("no_such_case")


class Seams(unittest.TestCase):
    def bands(self, edges):
        """Bands from (f at 0.4 V, f at 1.4 V) pairs, fastest first."""
        return {band: {0.4: low, 1.4: high} for band, (low, high) in enumerate(edges)}

    def test_only_seams_in_range_count(self):
        print("seams outside 0.8 to 1.2 GHz are left out")
        edges = [(2.0, 3.0), (1.5, 2.1), (1.1, 1.6), (0.85, 1.2), (0.7, 0.9), (0.4, 0.6)]
        edges += [(0.3, 0.5)] * (osc_post.BANDS - len(edges))
        pairs = dict(osc_post.overlaps(self.bands(edges)))
        self.assertEqual(sorted(pairs), [2, 3])
        self.assertAlmostEqual(pairs[2], 100 * (1.2 - 1.1) / 1.1)
        self.assertAlmostEqual(pairs[3], 100 * (0.9 - 0.85) / 0.85)

    def test_no_seam_in_range(self):
        print("no seam in range gives no overlap figure")
        edges = [(3.0, 4.0)] * osc_post.BANDS
        values, pairs = osc_post.figures(self.bands(edges))
        self.assertEqual(pairs, [])
        self.assertTrue(math.isnan(values["overlap_min_pct"]))


if __name__ == "__main__":
    unittest.main()
