# Tests of the ring's step response fit

import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import blocks  # noqa: E402

F0 = 1.2e9
CHANGE = 7e6
START = 15e-9


def first_order(tau):
    return lambda x: x - tau * (1 - np.exp(-x / tau))


def delay(seconds):
    return lambda x: np.maximum(x - seconds, 0.0)


def record(up, down, hold, pairs=4, first_up=True, drift=0.0, grid=1e-12):
    """Cycle midpoints and frequencies of a ring stepped up and down by CHANGE.

    up and down give each step's integrated frequency change per hertz of
    step, as a function of the time since it. drift is a linear drift of the
    frequency in Hz/s.
    """
    steps = [START + k * hold for k in range(1, 2 * pairs + 1)]
    stop = steps[-1] + hold
    time = np.arange(0.0, stop + 2e-9, grid)
    base = F0 if first_up else F0 + CHANGE
    phase = base * time + drift * time ** 2 / 2
    for k, step in enumerate(steps):
        rising = (k % 2 == 0) == first_up
        shape = up if rising else down
        late = time > step
        phase[late] += (CHANGE if rising else -CHANGE) * shape(time[late] - step)
    edges = np.interp(np.arange(np.ceil(phase[0]), np.floor(phase[-1])), phase, time)
    midpoints, frequencies = blocks.cycle_frequencies(edges[edges >= START])
    return midpoints, frequencies, steps, stop


class CycleFrequencies(unittest.TestCase):
    def test_known_cycles(self):
        print("ring response: midpoints and frequencies of two cycles")
        midpoints, frequencies = blocks.cycle_frequencies([0.0, 1e-9, 3e-9])
        np.testing.assert_allclose(midpoints, [0.5e-9, 2e-9])
        np.testing.assert_allclose(frequencies, [1e9, 0.5e9])


class Lag(unittest.TestCase):
    def test_first_order(self):
        print("ring response: a first-order lag of 2 ns reads 2 ns, with the levels either side")
        midpoints, frequencies, steps, stop = record(first_order(2e-9), first_order(2e-9), 32e-9)
        found = blocks.response_lags(midpoints, frequencies, steps, 12e-9, stop=stop)
        self.assertAlmostEqual(found["lag_s"] / 2e-9, 1, delta=0.05)
        self.assertAlmostEqual(found["lag_up_s"] / 2e-9, 1, delta=0.05)
        self.assertAlmostEqual(found["lag_down_s"] / 2e-9, 1, delta=0.05)
        self.assertEqual(len(found["lags_s"]), 8)
        self.assertAlmostEqual(found["f_low_hz"] / F0, 1, delta=1e-6)
        self.assertAlmostEqual((found["f_high_hz"] - found["f_low_hz"]) / CHANGE, 1, delta=1e-3)

    def test_pure_delay(self):
        print("ring response: a pure delay of 300 ps reads 300 ps")
        midpoints, frequencies, steps, stop = record(delay(300e-12), delay(300e-12), 12e-9)
        found = blocks.response_lags(midpoints, frequencies, steps, 2e-9, stop=stop)
        self.assertAlmostEqual(found["lag_s"] / 300e-12, 1, delta=0.01)
        for lag in found["lags_s"]:
            self.assertAlmostEqual(lag / 300e-12, 1, delta=0.01)

    def test_instant_step(self):
        print("ring response: an instant step reads no lag")
        midpoints, frequencies, steps, stop = record(delay(0.0), delay(0.0), 12e-9)
        found = blocks.response_lags(midpoints, frequencies, steps, 2e-9, stop=stop)
        self.assertLess(abs(found["lag_s"]), 2e-12)

    def test_falling_first(self):
        print("ring response: steps that start downwards read the same lag and levels")
        midpoints, frequencies, steps, stop = record(first_order(300e-12), first_order(300e-12), 12e-9,
                                                     first_up=False)
        found = blocks.response_lags(midpoints, frequencies, steps, 3e-9, stop=stop)
        self.assertAlmostEqual(found["lag_s"] / 300e-12, 1, delta=0.02)
        self.assertAlmostEqual(found["f_low_hz"] / F0, 1, delta=1e-6)
        self.assertAlmostEqual(found["f_high_hz"] / (F0 + CHANGE), 1, delta=1e-6)

    def test_unequal_lags_in_either_order(self):
        print("ring response: 200 ps up and 400 ps down, whichever comes first")
        for first_up in (True, False):
            midpoints, frequencies, steps, stop = record(delay(200e-12), delay(400e-12), 12e-9, first_up=first_up)
            found = blocks.response_lags(midpoints, frequencies, steps, 2e-9, stop=stop)
            self.assertAlmostEqual(found["lag_up_s"] / 200e-12, 1, delta=0.01)
            self.assertAlmostEqual(found["lag_down_s"] / 400e-12, 1, delta=0.01)
            self.assertAlmostEqual(found["lag_s"] / 300e-12, 1, delta=0.01)

    def test_drift_is_fitted(self):
        print("ring response: a drift of -10 MHz/us moves a 300 ps lag by under 1%")
        midpoints, frequencies, steps, stop = record(first_order(300e-12), first_order(300e-12), 12e-9,
                                                     drift=-1e13)
        found = blocks.response_lags(midpoints, frequencies, steps, 3e-9, stop=stop)
        self.assertAlmostEqual(found["lag_s"] / 300e-12, 1, delta=0.01)
        self.assertAlmostEqual(found["lag_up_s"] / 300e-12, 1, delta=0.01)
        self.assertAlmostEqual(found["drift_hz_per_s"] / -1e13, 1, delta=0.01)


class BadInput(unittest.TestCase):
    def setUp(self):
        self.midpoints, self.frequencies, self.steps, self.stop = record(delay(300e-12), delay(300e-12), 12e-9)

    def fails(self, midpoints, frequencies, steps=None, settle=2e-9, stop=None):
        with self.assertRaises(blocks.MeasureError):
            blocks.response_lags(midpoints, frequencies, self.steps if steps is None else steps, settle,
                                 stop=self.stop if stop is None else stop)

    def test_unsettled_response_fails(self):
        print("ring response: a 3 ns lag read 2 ns after its steps must fail")
        midpoints, frequencies, steps, stop = record(first_order(3e-9), first_order(3e-9), 12e-9)
        self.fails(midpoints, frequencies, steps, 2e-9, stop)
        midpoints, frequencies, steps, stop = record(first_order(2e-9), first_order(2e-9), 12e-9)
        self.fails(midpoints, frequencies, steps, 2e-9, stop)

    def test_too_few_cycles_after_a_step(self):
        print("ring response: a record that ends soon after its last step must fail")
        keep = self.midpoints < self.steps[-1] + 5e-9
        self.fails(self.midpoints[keep], self.frequencies[keep], stop=self.steps[-1] + 5e-9)
        self.fails(self.midpoints, self.frequencies, settle=11e-9)

    def test_no_change_fails(self):
        print("ring response: a ring that does not follow its steps must fail")
        self.fails(self.midpoints, np.full_like(self.frequencies, F0))
        self.fails(self.midpoints, F0 + (self.frequencies - F0) * 1e-3)

    def test_garbled_input_fails(self):
        print("ring response: NaN, times that do not rise, short or unpaired input must fail")
        broken = self.frequencies.copy()
        broken[40] = np.nan
        self.fails(self.midpoints, broken)
        swapped = self.midpoints.copy()
        swapped[[40, 41]] = swapped[[41, 40]]
        self.fails(swapped, self.frequencies)
        self.fails(self.midpoints[:-1], self.frequencies)
        negative = self.frequencies.copy()
        negative[10] = -F0
        self.fails(self.midpoints, negative)
        self.fails(self.midpoints, self.frequencies, steps=self.steps[:-1])
        self.fails(self.midpoints, self.frequencies, steps=self.steps[::-1])
        self.fails([], [], steps=self.steps)
        self.fails(self.midpoints, self.frequencies, settle=0.0)


class Method(unittest.TestCase):
    def test_bad_point_fails_before_any_run(self):
        print("ring response: a band or a step outside the ring's range must fail")
        bench = blocks.Blocks(folder="/nonexistent", header="unused", netlist="unused", vdd=1.8)
        for band, volts, step in ((16, 0.9, 0.01), (-1, 0.9, 0.01), (7, 0.9, 0.0), (7, 0.9, 0.2),
                                  (7, 1.795, 0.01), (7, 0.005, -0.01)):
            with self.assertRaises(blocks.MeasureError):
                bench.ring_response(band, volts, step_v=step)


if __name__ == "__main__":
    unittest.main()
