# Tests of the ifloor line read at the floor gate

import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(1, "/work/main/bench")
import ring_noise  # noqa: E402


class GateLine(unittest.TestCase):
    def setUp(self):
        self.frequency = np.logspace(4, 8, 33)
        self.white = np.full_like(self.frequency, 4e-16)
        self.flicker = 1e-10 / self.frequency

    def test_known_answer(self):
        print("gate line: known white and flicker parts", file=sys.stderr)
        thermal, flicker = ring_noise.gate_line([1e6], self.frequency, self.white + self.flicker,
                                                self.flicker, 13e12, 9e3)
        gain = 13e12 / 9e3
        self.assertAlmostEqual(thermal[0] / (gain ** 2 * 4e-16 / 1e12), 1.0, places=3)
        self.assertAlmostEqual(flicker[0] / (gain ** 2 * 1e-16 / 1e12), 1.0, places=3)

    def test_transfer_scales_as_its_square(self):
        print("gate line: twice the transfer resistance gives a quarter", file=sys.stderr)
        one = ring_noise.gate_line([1e6], self.frequency, self.white + self.flicker, self.flicker, 13e12, 9e3)
        two = ring_noise.gate_line([1e6], self.frequency, self.white + self.flicker, self.flicker, 13e12, 18e3)
        self.assertAlmostEqual(one[0][0] / two[0][0], 4.0, places=6)
        self.assertAlmostEqual(one[1][0] / two[1][0], 4.0, places=6)

    def test_flicker_never_exceeds_total(self):
        print("gate line: a flicker sum above the total leaves no negative thermal part", file=sys.stderr)
        thermal, flicker = ring_noise.gate_line([1e6], self.frequency, self.flicker, 2 * self.flicker, 13e12, 9e3)
        self.assertEqual(thermal[0], 0.0)
        self.assertGreater(flicker[0], 0.0)

    def test_garbled_input_fails(self):
        print("gate line: garbled, short or negative input fails", file=sys.stderr)
        total = self.white + self.flicker
        bad = total.copy()
        bad[3] = math.nan
        with self.assertRaises(ring_noise.MeasureError):
            ring_noise.gate_line([1e6], self.frequency, bad, self.flicker, 13e12, 9e3)
        with self.assertRaises(ring_noise.MeasureError):
            ring_noise.gate_line([1e6], self.frequency, total[:-1], self.flicker[:-1], 13e12, 9e3)
        with self.assertRaises(ring_noise.MeasureError):
            ring_noise.gate_line([1e6], self.frequency, total, self.flicker, 13e12, 0.0)
        with self.assertRaises(ring_noise.MeasureError):
            ring_noise.gate_line([1e9], self.frequency, total, self.flicker, 13e12, 9e3)


class GateNode(unittest.TestCase):
    def test_node_found_only_in_its_cell(self):
        print("gate node: floorgate is found in vco and not elsewhere", file=sys.stderr)
        text = "\n".join([".subckt other a b", "xr a floorgate b res", ".ends other",
                          ".subckt vco ifloor vss", "xmfd ifloor ifloor vss vss nfet",
                          "xrfl ifloor floorgate vss res", ".ends vco", ""])
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "cells.spice"
            path.write_text(text)
            self.assertTrue(ring_noise.cell_has_node(path, "vco", "floorgate"))
            path.write_text(text.replace("xrfl ifloor floorgate vss res", ""))
            self.assertFalse(ring_noise.cell_has_node(path, "vco", "floorgate"))


if __name__ == "__main__":
    unittest.main()
