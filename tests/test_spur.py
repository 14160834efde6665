# Spur bench measurement tests

import importlib.util
import math
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import spur  # noqa: E402

CASES = ROOT / "tests" / "cases" / "spur"

# Load the case writer under its own name, since other case folders hold a make_cases.py too
spec = importlib.util.spec_from_file_location("spur_cases", CASES / "make_cases.py")
make_cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_cases)

PERIOD = make_cases.PERIOD


def case(name):
    return spur.read_table(CASES / name / "ripple.dat", ["v(vctrl)"])


def sines(time, amplitudes, phases=None):
    phases = phases or [0.0] * len(amplitudes)
    value = np.zeros_like(time)
    for k, (amplitude, angle) in enumerate(zip(amplitudes, phases), start=1):
        value += amplitude * np.sin(2 * math.pi * k * time / PERIOD + angle)
    return value


class Harmonics(unittest.TestCase):
    def test_known_sum_of_sines(self):
        print("spur: harmonics of a known sum of sines with drift, from its table")
        time, (vctrl,) = case("known")
        found = spur.harmonics(time, vctrl, make_cases.START, make_cases.PERIODS)
        for k, (got, want) in enumerate(zip(found, make_cases.AMPLITUDES), start=1):
            self.assertAlmostEqual(got, want, delta=0.01 * max(make_cases.AMPLITUDES), msg=f"harmonic {k}")

    def test_index_and_scale(self):
        print("spur: one harmonic at a time lands at its own index at full size")
        time = np.linspace(0, 4 * PERIOD, 8001)
        for k in range(1, 6):
            amplitudes = [0.0] * 5
            amplitudes[k - 1] = 1e-3
            found = spur.harmonics(time, 0.9 + sines(time, amplitudes), 0.0, 4)
            self.assertAlmostEqual(found[k - 1], 1e-3, delta=1e-6)
            self.assertLess(max(found[:k - 1] + found[k:]), 1e-6)

    def test_drift_removed(self):
        print("spur: a linear drift leaves the harmonics and is found from the period means")
        time = np.linspace(0, 3 * PERIOD, 6001)
        ripple = sines(time, [200e-6, 0, 50e-6, 0, 0])
        slope = 2e4
        self.assertAlmostEqual(spur.drift(time, ripple + slope * time, 0.0, 3), slope, delta=1e-3 * slope)
        found = spur.harmonics(time, ripple + slope * time, 0.0, 3)
        self.assertAlmostEqual(found[0], 200e-6, delta=1e-6)
        self.assertAlmostEqual(found[2], 50e-6, delta=1e-6)
        self.assertLess(found[1], 1e-6)

    def test_sawtooth_has_no_drift(self):
        print("spur: the slope inside a periodic sawtooth is not taken as drift")
        time = np.linspace(0, 3 * PERIOD, 6001)
        saw = 1e-3 * ((time / PERIOD) % 1.0)
        self.assertAlmostEqual(spur.drift(time, saw, 0.0, 3), 0.0, delta=1.0)
        self.assertAlmostEqual(spur.harmonics(time, saw, 0.0, 3)[0], 1e-3 / math.pi, delta=2e-6)

    def test_repeat(self):
        print("spur: a periodic ripple repeats and a growing one does not")
        time = np.linspace(0, 3 * PERIOD, 6001)
        ripple = sines(time, [200e-6, 80e-6])
        self.assertLess(spur.repeat_error(time, ripple, 0.0, 3), 1e-3)
        growing = ripple * np.exp(time / PERIOD)
        self.assertGreater(spur.repeat_error(time, growing, 0.0, 3), 0.2)

    def test_no_whole_period(self):
        print("spur: a window without a whole period fails")
        time = np.linspace(0, 3 * PERIOD, 601)
        with self.assertRaises(spur.MeasureError):
            spur.harmonics(time, sines(time, [1e-4]), 0.0, 0)
        with self.assertRaises(spur.MeasureError):
            spur.harmonics(time, sines(time, [1e-4]), 0.0, 1.5)

    def test_short_table(self):
        print("spur: a table that ends inside the window fails")
        time, (vctrl,) = case("short")
        with self.assertRaises(spur.MeasureError):
            spur.harmonics(time, vctrl, make_cases.START, make_cases.PERIODS)

    def test_not_finite(self):
        print("spur: a value that is not finite fails")
        time = np.linspace(0, 3 * PERIOD, 601)
        value = sines(time, [1e-4])
        value[100] = math.nan
        with self.assertRaises(spur.MeasureError):
            spur.harmonics(time, value, 0.0, 3)


class Tables(unittest.TestCase):
    def test_garbled(self):
        print("spur: a garbled table fails")
        with self.assertRaises(spur.MeasureError):
            case("garbled")

    def test_missing_column(self):
        print("spur: a table without v(vctrl) fails")
        with self.assertRaises(spur.MeasureError):
            case("missing_column")

    def test_missing_file(self):
        print("spur: a missing table fails")
        with self.assertRaises(spur.MeasureError):
            case("absent")


class Charges(unittest.TestCase):
    def test_cycle_charge(self):
        print("spur: cycle charge from C1 and C2 at the period boundaries, with the filter still settling")
        c1, c2 = 45e-12, 3e-12
        time = np.linspace(0, 4 * PERIOD, 4001)
        charge = -2e-15
        # Each cycle puts its charge on C2 at the cycle's start, and it spreads into C1 with 20 ns
        cycles = np.floor(time / PERIOD) + 1
        since = time - (cycles - 1) * PERIOD
        across = charge * c1 / (c2 * (c1 + c2)) * np.exp(-since / 20e-9)
        node = 0.9 + (cycles * charge - c2 * across) / (c1 + c2)
        vctrl = node + across
        found = spur.cycle_charges(time, vctrl, node, PERIOD / 2, 3, c1, c2)
        for value in found:
            self.assertAlmostEqual(value / charge, 1, delta=1e-3)

    def test_sign(self):
        print("spur: a rising filter gives a positive charge")
        time = np.linspace(0, 3 * PERIOD, 301)
        vctrl = 0.9 + 1e3 * time
        found = spur.cycle_charges(time, vctrl, vctrl, 0.0, 2, 40e-12, 4e-12)
        self.assertAlmostEqual(found[0], 44e-12 * 1e3 * PERIOD, delta=1e-19)
        self.assertGreater(found[1], 0)


    def test_settled_charge(self):
        print("spur: settled charge after the settling cycles, and a first cycle far off fails")
        charges = [-4.4e-15, -4.66e-15, -4.70e-15, -4.72e-15]
        self.assertAlmostEqual(spur.settled_charge(charges, 1), (-4.66e-15 - 4.70e-15 - 4.72e-15) / 3, delta=1e-20)
        self.assertAlmostEqual(spur.settled_charge(charges, 2), -4.71e-15, delta=1e-20)
        with self.assertRaises(spur.MeasureError):
            spur.settled_charge([10.6e-15, -2.8e-15, -2.9e-15], 1)
        with self.assertRaises(spur.MeasureError):
            spur.settled_charge(charges, 4)


class Sidebands(unittest.TestCase):
    def test_hand_value(self):
        print("spur: sideband of 500 uV at 0.65 GHz/V against the hand value")
        # 0.65e9 * 500e-6 / (2 * 50e6) = 3.25e-3, which is -49.76 dBc, and -55.78 dBc at 100 MHz
        self.assertAlmostEqual(spur.sideband_dbc(0.65e9, 500e-6, 1, 50e6), -49.76, delta=0.01)
        self.assertAlmostEqual(spur.sideband_dbc(0.65e9, 500e-6, 2, 50e6), -55.78, delta=0.01)

    def test_refuses_nonsense(self):
        print("spur: zero ripple, a falling gain or harmonic 0 fail")
        for args in ((0.65e9, 0.0, 1), (-0.65e9, 1e-4, 1), (0.65e9, 1e-4, 0), (math.nan, 1e-4, 1)):
            with self.assertRaises(spur.MeasureError):
                spur.sideband_dbc(*args)

    def test_worst_both_orders(self):
        print("spur: the largest sideband is picked in either order")
        self.assertEqual(spur.worst([-50.0, -60.0]), (1, -50.0))
        self.assertEqual(spur.worst([-60.0, -50.0]), (2, -50.0))
        self.assertEqual(spur.worst([-70.0, -45.5, -80.0]), (2, -45.5))

    def test_worst_refuses(self):
        print("spur: no sideband or one that is not finite fails")
        with self.assertRaises(spur.MeasureError):
            spur.worst([])
        with self.assertRaises(spur.MeasureError):
            spur.worst([-50.0, math.nan])


class Search(unittest.TestCase):
    def test_band_search(self):
        print("spur: the band search keeps the slowest band that reaches the target")
        table = {code: 2.0e9 - 0.1e9 * code for code in range(16)}
        trials = []

        def frequency_at(code):
            trials.append(code)
            return table[code]

        band, _ = spur.search_band(frequency_at, 1.2e9)
        self.assertEqual(band, 8)
        self.assertEqual(trials, [8, 12, 10, 9])
        band, _ = spur.search_band(lambda code: table[code], 1.25e9)
        self.assertEqual(band, 7)

    def test_crossing(self):
        print("spur: crossing voltage and gain of two ring points")
        volts, gain = spur.crossing((0.85, 0.9), (1.18e9, 1.21e9), 1.2e9)
        self.assertAlmostEqual(gain, 0.6e9, delta=1e3)
        self.assertAlmostEqual(volts, 0.85 + 0.02 / 0.6, delta=1e-9)
        with self.assertRaises(spur.MeasureError):
            spur.crossing((0.85, 0.9), (1.21e9, 1.18e9), 1.2e9)

    def test_bracketing(self):
        print("spur: the closest pair that brackets zero charge, in either order")
        points = [(0.0, -4.7e-15), (157e-12, 9.0e-15), (54e-12, 0.4e-15)]
        self.assertEqual(spur.bracketing(points), ((0.0, -4.7e-15), (54e-12, 0.4e-15)))
        self.assertEqual(spur.bracketing(points[::-1]), ((0.0, -4.7e-15), (54e-12, 0.4e-15)))
        with self.assertRaises(spur.MeasureError):
            spur.bracketing([(0.0, -4.7e-15), (50e-12, -1e-15)])

    def test_to_zero_charge(self):
        print("spur: values taken to zero charge, scalars and complex arrays")
        self.assertAlmostEqual(spur.to_zero_charge((-4e-15, 0.0), (1e-15, 50e-12)), 40e-12, delta=1e-18)
        self.assertAlmostEqual(spur.to_zero_charge((1e-15, 50e-12), (-4e-15, 0.0)), 40e-12, delta=1e-18)
        found = spur.to_zero_charge((1e-15, np.array([10e-6 + 0j, 5e-6j])),
                                    (-3e-15, np.array([-30e-6 + 0j, 1e-6j])))
        self.assertAlmostEqual(abs(found[0]), 0.0, delta=1e-12)
        self.assertAlmostEqual(found[1].imag, 4e-6, delta=1e-12)
        with self.assertRaises(spur.MeasureError):
            spur.to_zero_charge((1e-15, 0.0), (2e-15, 1.0))

    def test_at_zero_charge(self):
        print("spur: the ripple run is taken to zero charge with the nearest run of the other sign")
        def run(name, offset, charge, first):
            return {"name": name, "offset": offset, "measured": offset + 1e-12, "charge": charge,
                    "coefficients": np.array([first, 1e-6])}
        ripple = run("ripple", 50e-12, 0.5e-15, 60e-6)
        near = run("near", 0.0, -4.5e-15, -40e-6)
        far = run("far", -100e-12, -14.5e-15, -140e-6)
        same = run("same", 150e-12, 9e-15, 900e-6)
        for runs in ([near, far, same], [same, far, near]):
            offset, found, partner = spur.at_zero_charge(ripple, runs)
            self.assertEqual(partner["name"], "near")
            self.assertAlmostEqual(offset, 46e-12, delta=1e-18)
            self.assertAlmostEqual(found[0].real, 50e-6, delta=1e-12)
        with self.assertRaises(spur.MeasureError):
            spur.at_zero_charge(ripple, [same])

    def test_next_offset(self):
        print("spur: the next offset of the search moves against the charge and past the zero")
        self.assertAlmostEqual(spur.next_offset([0.0], [-6e-15], slope=60e-6, overshoot=2), 200e-12, delta=1e-18)
        self.assertAlmostEqual(spur.next_offset([0.0], [6e-15], slope=60e-6, overshoot=2), -200e-12, delta=1e-18)
        self.assertAlmostEqual(spur.next_offset([0.0, 20e-12], [-6e-15, -4e-15], overshoot=2), 100e-12,
                               delta=1e-18)
        with self.assertRaises(spur.MeasureError):
            spur.next_offset([0.0, 20e-12], [-4e-15, -6e-15])


if __name__ == "__main__":
    unittest.main()
