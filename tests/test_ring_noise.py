# Ring phase noise tests

import importlib.util
import math
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import blocks  # noqa: E402
import ring_noise  # noqa: E402

CASES = ROOT / "tests" / "cases" / "ring_noise"

# Load the case writer under its own name, since other case folders hold a make_cases.py too
spec = importlib.util.spec_from_file_location("ring_noise_cases", CASES / "make_cases.py")
make_cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_cases)

MeasureError = ring_noise.MeasureError
PERIOD = 1 / 1.2e9
OFFSETS = np.array([1e5, 1e6, 1e7])


def reader():
    return blocks.Blocks(folder=CASES, header="unused", netlist="unused", vdd=1.8)


def read_noise(name):
    frequency, columns = reader().read(name, make_cases.VECTORS, scale="frequency")
    return frequency, ring_noise.noise_table(frequency, columns[0], columns[1:])


def ring_frequency(band):
    return 2.5e9 / (1 + 0.15 * band)


class Search(unittest.TestCase):
    def test_known_band(self):
        print("ring_noise: band search on a known ring, from 1000 down")
        band, trials = ring_noise.search_band(ring_frequency, 1.2e9)
        self.assertEqual(band, 7)
        self.assertEqual(list(trials), [8, 4, 6, 7])

    def test_last_bit_cleared(self):
        print("ring_noise: band search that clears b0 ends on the band tried before")
        band, trials = ring_noise.search_band(ring_frequency, 1.25e9)
        self.assertEqual(band, 6)
        self.assertEqual(list(trials), [8, 4, 6, 7])

    def test_slow_ring_takes_fast_half(self):
        print("ring_noise: a ring slower than the target clears b3")
        band, _ = ring_noise.search_band(lambda code: 1e9 + 1e7 * (8 - code), 1.05e9)
        self.assertEqual(band, 3)

    def test_no_frequency_fails(self):
        print("ring_noise: a trial without a frequency fails")
        with self.assertRaises(MeasureError):
            ring_noise.search_band(lambda code: math.nan, 1.2e9)


class Lock(unittest.TestCase):
    def test_crossing_on_a_line(self):
        print("ring_noise: crossing and gain of a straight ring")
        volts, gain = ring_noise.crossing((0.88, 0.92), (1.17e9, 1.198e9), 1.2e9)
        self.assertAlmostEqual(gain / 0.7e9, 1, places=9)
        self.assertAlmostEqual(volts, 0.88 + 0.03 / 0.7, places=9)

    def test_crossing_outside_the_pair(self):
        print("ring_noise: crossing beyond the pair is extrapolated on the same line")
        volts, _ = ring_noise.crossing((0.80, 0.84), (1.10e9, 1.128e9), 1.2e9)
        self.assertAlmostEqual(volts, 0.80 + 0.1 / 0.7, places=9)

    def test_falling_ring_fails(self):
        print("ring_noise: a ring that slows with vctrl or a pair out of order fails")
        with self.assertRaises(MeasureError):
            ring_noise.crossing((0.8, 0.9), (1.2e9, 1.1e9), 1.2e9)
        with self.assertRaises(MeasureError):
            ring_noise.crossing((0.9, 0.8), (1.1e9, 1.2e9), 1.2e9)

    def test_print_value(self):
        print("ring_noise: vmid from the op print, missing or repeated fails")
        self.assertAlmostEqual(ring_noise.print_value("x\nv(vmid) = 8.96e-01\n", "v(vmid)"), 0.896)
        with self.assertRaises(MeasureError):
            ring_noise.print_value("nothing here\n", "v(vmid)")
        with self.assertRaises(MeasureError):
            ring_noise.print_value("v(vmid) = 0.9\nv(vmid) = 0.8\n", "v(vmid)")


def synthetic_edges(kicks, shifts, stop, settle_cycles=0.5):
    """Four edge kinds, clean and kicked, with each shift reached half a cycle after its kick."""
    clean, kicked = [], []
    for kind in range(4):
        edges = np.arange(0.3e-9 + kind * PERIOD / 4, stop, PERIOD)
        delay = np.zeros_like(edges)
        for kick, shift in zip(kicks, shifts):
            reached = np.clip((edges - kick) / (settle_cycles * PERIOD), 0, 1)
            delay += shift * reached * (1 + 0.3 * np.sin(7 * reached * math.pi) * (reached < 1))
        clean.append(edges)
        kicked.append(edges + delay)
    return clean, kicked


class Kicks(unittest.TestCase):
    kicks = [2e-9 + k * 2 * PERIOD + 0.1 * k * PERIOD for k in range(6)]
    shifts = [-0.3e-12, -2.2e-12, -1.7e-12, 0.3e-12, 1.6e-12, 1.9e-12]

    def test_known_shifts(self):
        print("ring_noise: kick shifts from synthetic edges, each sign kept")
        stop = self.kicks[-1] + 3 * PERIOD
        clean, kicked = synthetic_edges(self.kicks, self.shifts, stop)
        found, spreads = ring_noise.kick_shifts(clean, kicked, self.kicks, PERIOD)
        np.testing.assert_allclose(found, self.shifts, rtol=0, atol=1e-18)
        self.assertLess(spreads.max(), 1e-18)

    def test_swapped_runs_flip_sign(self):
        print("ring_noise: clean and kicked swapped give the opposite shifts")
        stop = self.kicks[-1] + 3 * PERIOD
        clean, kicked = synthetic_edges(self.kicks, self.shifts, stop)
        found, _ = ring_noise.kick_shifts(kicked, clean, self.kicks, PERIOD)
        np.testing.assert_allclose(found, -np.array(self.shifts), rtol=0, atol=1e-18)

    def test_unsettled_window_shows_spread(self):
        print("ring_noise: a kick still settling in its window shows as spread")
        stop = self.kicks[-1] + 3 * PERIOD
        clean, kicked = synthetic_edges(self.kicks, self.shifts, stop, settle_cycles=1.6)
        _, spreads = ring_noise.kick_shifts(clean, kicked, self.kicks, PERIOD)
        self.assertGreater(spreads.max(), 0.2e-12)

    def test_bad_edges_fail(self):
        print("ring_noise: a lost edge, an early difference or a large kick fails")
        stop = self.kicks[-1] + 3 * PERIOD
        clean, kicked = synthetic_edges(self.kicks, self.shifts, stop)
        with self.assertRaises(MeasureError):
            ring_noise.kick_shifts(clean, [kicked[0][:-1]] + kicked[1:], self.kicks, PERIOD)
        early = [edges + 1e-12 for edges in kicked]
        with self.assertRaises(MeasureError):
            ring_noise.kick_shifts(clean, early, self.kicks, PERIOD)
        large = [edges + 0.3 * PERIOD * (edges > self.kicks[2]) for edges in kicked]
        with self.assertRaises(MeasureError):
            ring_noise.kick_shifts(clean, large, self.kicks, PERIOD)
        with self.assertRaises(MeasureError):
            ring_noise.kick_shifts(clean, kicked[:3], self.kicks, PERIOD)

    def test_symmetric_ring(self):
        print("ring_noise: three copies of one ISF a third of a cycle apart are symmetric, a flipped one is not")
        phases = np.arange(12) / 12 + 0.03
        base = lambda p: np.sin(2 * math.pi * p) + 0.4 * np.sin(4 * math.pi * p + 1)  # noqa: E731
        isf = [base(phases), base(phases + 1 / 3), base(phases + 2 / 3)]
        self.assertLess(ring_noise.symmetry_error([phases] * 3, isf), 0.05)
        isf[2] = -isf[2]
        self.assertGreater(ring_noise.symmetry_error([phases] * 3, isf), 0.5)

    def test_symmetry_takes_the_worst_node(self):
        print("ring_noise: the symmetry figure is the worse node, in either order")
        phases = np.arange(12) / 12 + 0.03
        base = lambda p: np.sin(2 * math.pi * p) + 0.4 * np.sin(4 * math.pi * p + 1)  # noqa: E731
        slightly = base(phases + 1 / 3) * 1.05
        badly = base(phases + 2 / 3) * 1.3
        first = ring_noise.symmetry_error([phases] * 3, [base(phases), slightly, badly])
        second = ring_noise.symmetry_error([phases] * 3, [base(phases), badly, slightly])
        self.assertAlmostEqual(first, second, places=12)
        self.assertGreater(first, 0.25)

    def test_plan_and_wave(self):
        print("ring_noise: kick plan steps each node through the cycle, pulses hold their charge")
        plan = ring_noise.kick_plan(PERIOD, phases=4, nodes=3, start=1e-9, spacing=2)
        self.assertEqual(len(plan), 12)
        self.assertEqual([node for _, node in plan[:4]], [0, 1, 2, 0])
        phases = ring_noise.cycle_phases(1e-9 + PERIOD * np.arange(40), [t for t, n in plan if n == 1])
        np.testing.assert_allclose(phases, [0, 0.25, 0.5, 0.75], atol=1e-9)
        points = np.array(ring_noise.kick_wave([1e-9, 3e-9], 2e-15))
        charge = np.sum((points[1:, 1] + points[:-1, 1]) * np.diff(points[:, 0])) / 2
        self.assertAlmostEqual(charge / 4e-15, 1, places=9)


class Combination(unittest.TestCase):
    phases = np.arange(12) / 12

    def combine(self, h, white, flicker):
        return ring_noise.excess_time_psd([self.phases], [h], [white], [(0, flicker)], OFFSETS)

    def test_stationary(self):
        print("ring_noise: constant ISF and noise give the stationary result")
        h, white, flicker = 2e3, 1e-23, 5e-22
        thermal, flick = self.combine(np.full(12, h), np.full(12, white),
                                      np.full((12, 3), flicker))
        omega2 = (2 * math.pi * OFFSETS) ** 2
        np.testing.assert_allclose(thermal, h * h * white / omega2, rtol=1e-12)
        np.testing.assert_allclose(flick, h * h * flicker / omega2, rtol=1e-12)

    def test_double_isf(self):
        print("ring_noise: twice the ISF gives four times the PSD")
        h = 1e3 * np.sin(2 * math.pi * self.phases) + 300
        white = 1e-23 * (1.5 + np.cos(2 * math.pi * self.phases))
        flicker = np.outer(white * 50, 1e6 / OFFSETS)
        first = self.combine(h, white, flicker)
        second = self.combine(2 * h, white, flicker)
        for one, two in zip(first, second):
            np.testing.assert_allclose(two, 4 * one, rtol=1e-12)

    def test_swapped_halves(self):
        print("ring_noise: an ISF that swaps sign between halves cancels flicker, not white")
        h = np.where(self.phases < 0.5, 1e3, -1e3)
        thermal, flick = self.combine(h, np.full(12, 1e-23), np.full((12, 3), 1e-21))
        np.testing.assert_allclose(flick, 0, atol=1e-40)
        np.testing.assert_allclose(thermal, 1e6 * 1e-23 / (2 * math.pi * OFFSETS) ** 2, rtol=1e-12)

    def test_nodes_add(self):
        print("ring_noise: independent nodes add, unequal ones in either order")
        h0, h1 = np.full(12, 1e3), np.full(12, 3e3)
        w0, w1 = np.full(12, 1e-23), np.full(12, 2e-23)
        f0, f1 = np.full((12, 3), 1e-21), np.full((12, 3), 4e-21)
        both = ring_noise.excess_time_psd([self.phases] * 2, [h0, h1], [w0, w1], [(0, f0), (1, f1)], OFFSETS)
        swapped = ring_noise.excess_time_psd([self.phases] * 2, [h1, h0], [w1, w0], [(1, f0), (0, f1)], OFFSETS)
        omega2 = (2 * math.pi * OFFSETS) ** 2
        np.testing.assert_allclose(both[0], (1e6 * 1e-23 + 9e6 * 2e-23) / omega2, rtol=1e-12)
        np.testing.assert_allclose(both[1], (1e6 * 1e-21 + 9e6 * 4e-21) / omega2, rtol=1e-12)
        for one, two in zip(both, swapped):
            np.testing.assert_allclose(one, two, rtol=1e-12)

    def test_uneven_phases(self):
        print("ring_noise: the cycle mean weights uneven phases by their spacing")
        phases = [0.0, 0.1, 0.5]
        self.assertAlmostEqual(ring_noise.cycle_mean(phases, [1.0, 1.0, 4.0]), (0.3 + 0.25 + 0.45 * 4), places=12)
        self.assertAlmostEqual(ring_noise.cycle_mean([0.5, 0.0, 0.1], [4.0, 1.0, 1.0]), 2.35, places=12)
        with self.assertRaises(MeasureError):
            ring_noise.cycle_mean([0.1, 0.1, 0.5], [1, 2, 3])

    def test_garbled_inputs_fail(self):
        print("ring_noise: NaN, negative or misshapen noise fails")
        h = np.full(12, 1e3)
        with self.assertRaises(MeasureError):
            self.combine(h, np.full(12, math.nan), np.full((12, 3), 1e-21))
        with self.assertRaises(MeasureError):
            self.combine(h, np.full(12, -1e-23), np.full((12, 3), 1e-21))
        with self.assertRaises(MeasureError):
            self.combine(h, np.full(12, 1e-23), np.full((11, 3), 1e-21))
        with self.assertRaises(MeasureError):
            ring_noise.excess_time_psd([self.phases], [h], [np.full(12, 1e-23)], [], [0.0, 1e6])


class NoiseTables(unittest.TestCase):
    def test_known_table(self):
        print("ring_noise: white floor and flicker parts of a known noise table")
        frequency, (total, flicker) = read_noise("noise_known.dat")
        self.assertAlmostEqual(ring_noise.white_floor(frequency, total, flicker) / make_cases.WHITE, 1, places=6)
        np.testing.assert_allclose(flicker[0], make_cases.FLICKER_AT_1HZ[0] / frequency, rtol=1e-8)
        np.testing.assert_allclose(flicker[1], make_cases.FLICKER_AT_1HZ[1] / frequency, rtol=1e-8)

    def test_power_law_interpolation(self):
        print("ring_noise: log interpolation is exact on a power law, and stays inside the sweep")
        frequency, (_, flicker) = read_noise("noise_known.dat")
        found = ring_noise.log_interp([2e5, 3.3e6], frequency, flicker)
        np.testing.assert_allclose(found[0], make_cases.FLICKER_AT_1HZ[0] / np.array([2e5, 3.3e6]), rtol=1e-8)
        with self.assertRaises(MeasureError):
            ring_noise.log_interp([5e4], frequency, flicker)

    def test_no_white_floor_fails(self):
        print("ring_noise: flicker that exceeds the total leaves no floor and fails")
        frequency, (total, flicker) = read_noise("noise_known.dat")
        with self.assertRaises(MeasureError):
            ring_noise.white_floor(frequency, total, flicker * 1e6)

    def test_garbled_and_short_tables_fail(self):
        print("ring_noise: garbled, short or missing noise tables fail")
        for name in ("noise_garbled.dat", "noise_short_column.dat", "noise_missing.dat"):
            with self.assertRaises(MeasureError, msg=name):
                read_noise(name)
        with self.assertRaises(MeasureError):
            ring_noise.noise_table([1e5, 1e6, 1e7], [1e-12, math.nan, 1e-12], [[1e-13] * 3])

    def test_cell_fets(self):
        print("ring_noise: transistors of one subcircuit from a netlist")
        fets = ring_noise.cell_fets(CASES / "cells.spice", "vco")
        self.assertEqual(fets, [("xmps0", "sky130_fd_pr__pfet_01v8"), ("xmni0", "sky130_fd_pr__nfet_01v8"),
                                ("xmns0", "sky130_fd_pr__nfet_03v3_nvt")])
        self.assertEqual(ring_noise.flicker_vectors(fets[1:2], "xvco"), make_cases.VECTORS[1:2])
        with self.assertRaises(MeasureError):
            ring_noise.cell_fets(CASES / "cells.spice", "cgmbias")

    def test_dbc(self):
        print("ring_noise: one-sided phase PSD to dBc/Hz")
        self.assertAlmostEqual(ring_noise.dbc(2e-10), -100.0, places=9)


if __name__ == "__main__":
    unittest.main()
