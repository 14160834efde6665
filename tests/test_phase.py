"""Tests of the edge and phase measurements"""

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "phase"
sys.path.insert(0, str(ROOT / "bench"))
import phase  # noqa: E402

PERIOD = 20e-9


def clock(time, delay, period=PERIOD, rise=100e-12):
    """Trapezoidal 0 to 1.8 V clock whose rising crossing of 0.9 V is at delay + k period."""
    x = np.mod(time - delay + rise / 2, period)
    up = np.clip(x / rise, 0, 1)
    down = np.clip((x - period / 2) / rise, 0, 1)
    return 1.8 * (up - down)


def edges(delays):
    return np.array([k * PERIOD + d for k, d in enumerate(delays)])


class Crossings(unittest.TestCase):
    def test_rising_and_falling(self):
        print("crossings: rising and falling edges of a known clock")
        time = np.arange(0, 100e-9, 5e-12)
        value = clock(time, 3e-9)
        rising = phase.crossings(time, value, 0.9)
        falling = phase.crossings(time, value, 0.9, rising=False)
        np.testing.assert_allclose(rising, 3e-9 + PERIOD * np.arange(5), atol=1e-13)
        np.testing.assert_allclose(falling, 13e-9 + PERIOD * np.arange(5), atol=1e-13)

    def test_frequency_known(self):
        print("frequency: 1.2 GHz clock")
        time = np.arange(0, 20e-9, 2e-12)
        value = clock(time, 0.1e-9, period=1 / 1.2e9, rise=40e-12)
        self.assertAlmostEqual(phase.frequency(time, value, 0.9) / 1.2e9, 1.0, places=4)

    def test_frequency_needs_edges(self):
        print("frequency: a flat line must fail")
        time = np.arange(0, 1e-9, 1e-12)
        with self.assertRaises(phase.MeasureError):
            phase.frequency(time, np.zeros_like(time), 0.9)


class PhaseErrors(unittest.TestCase):
    def test_sign_of_lag_and_lead(self):
        print("phase: a lagging feedback edge is positive, a leading one negative")
        ref = edges([0.0] * 10)
        lag = phase.phase_errors(ref, ref + 250e-12)
        lead = phase.phase_errors(ref, ref - 250e-12)
        np.testing.assert_allclose(lag, 250e-12, atol=1e-15)
        np.testing.assert_allclose(lead, -250e-12, atol=1e-15)

    def test_slipped_cycle(self):
        print("phase: a slip inside the window fails, one before it delays settling")
        ref = edges([0.0] * 40)
        with self.assertRaises(phase.MeasureError):
            phase.lock_figures(ref, np.delete(ref + 100e-12, 30), cycles=20)
        result = phase.lock_figures(ref, np.delete(ref + 10e-12, 5), cycles=20, settle_band=100e-12)
        self.assertEqual(result["slips"], 1)
        self.assertAlmostEqual(result["settle_time"], 6 * PERIOD, places=15)
        self.assertAlmostEqual(result["lock_phase"], 10e-12, places=18)

    def test_window_takes_the_worst_in_either_order(self):
        print("phase: worst error found first and last in the window, either sign")
        settle = [1e-9 * 0.5 ** k for k in range(10)]
        for tail in ([120e-12] + [10e-12] * 19, [10e-12] * 19 + [120e-12],
                     [-120e-12] + [10e-12] * 19, [10e-12] * 19 + [-120e-12]):
            delays = settle + tail
            ref = edges([0.0] * len(delays))
            fb = ref + np.array(delays)
            result = phase.lock_figures(ref, fb, cycles=20)
            self.assertAlmostEqual(result["lock_phase"] * 1e12, 120.0, places=6)
            self.assertAlmostEqual(result["first_error"] * 1e9, 1.0, places=6)
            expected_mean = float(np.mean(tail))
            self.assertAlmostEqual(result["static_phase"], expected_mean, places=15)

    def test_settle_time(self):
        print("phase: settling time is measured to the first edge inside the band")
        delays = [1e-9, 500e-12, 250e-12, 150e-12, 90e-12] + [5e-12] * 25
        ref = edges([0.0] * len(delays))
        result = phase.lock_figures(ref, ref + np.array(delays), cycles=20, settle_band=100e-12)
        self.assertAlmostEqual(result["settle_time"], 4 * PERIOD, places=15)

    def test_never_settled(self):
        print("phase: an error still outside the band at the end never settles")
        delays = [1e-9 * 0.9 ** k for k in range(30)]
        ref = edges([0.0] * len(delays))
        result = phase.lock_figures(ref, ref + np.array(delays), cycles=20, settle_band=10e-12)
        self.assertEqual(result["settle_time"], float("inf"))

    def test_short_record_fails(self):
        print("phase: fewer than 21 reference edges must fail")
        ref = edges([0.0] * 15)
        with self.assertRaises(phase.MeasureError):
            phase.lock_figures(ref, ref, cycles=20)


class Files(unittest.TestCase):
    def test_script_on_known_lag(self):
        print("phase.py: known lag of 250 ps through the command line")
        time = np.arange(0, 30 * PERIOD, 10e-12)
        table = np.column_stack([time, clock(time, 1e-9), time, clock(time, 1.25e-9)])
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "lag.dat"
            np.savetxt(path, table)
            done = subprocess.run([sys.executable, str(ROOT / "bench" / "phase.py"), str(path), "0.9"],
                                  capture_output=True, text=True, check=False)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("lock_phase_ps = 250.00", done.stdout)
        self.assertIn("static_phase_ps = 250.00", done.stdout)

    def test_missing_garbled_and_short_files_fail(self):
        print("phase.py: missing, garbled and malformed files must fail")
        for name in ("absent.dat", "garbled.dat", "three_columns.dat"):
            done = subprocess.run([sys.executable, str(ROOT / "bench" / "phase.py"),
                                   str(CASES / name), "0.9"],
                                  capture_output=True, text=True, check=False)
            self.assertNotEqual(done.returncode, 0, name)
            self.assertNotIn("lock_phase_ps", done.stdout)


if __name__ == "__main__":
    unittest.main()
