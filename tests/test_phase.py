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


class Counts(unittest.TestCase):
    RING = 1 / 1.2e9

    def ring_and_fb(self, counts, start=5e-9):
        ck = start - 0.3e-9 + self.RING * np.arange(sum(counts) + 4)
        fb = [start]
        for count in counts:
            fb.append(fb[-1] + count * self.RING)
        return ck, np.array(fb)

    def test_whole_counts(self):
        print("counts: 24 ring cycles in every fb period give no error")
        ck, fb = self.ring_and_fb([24] * 10)
        wrong, counts = phase.count_errors(ck, fb, 24)
        self.assertEqual(wrong, 0)
        self.assertEqual(list(counts), [24] * 10)

    def test_short_and_long_counts(self):
        print("counts: a count of 12 and one of 48 are two errors, in either order")
        for pattern in ([24, 12, 24, 48, 24], [24, 48, 24, 12, 24]):
            ck, fb = self.ring_and_fb(pattern)
            wrong, counts = phase.count_errors(ck, fb, 24)
            self.assertEqual(wrong, 2)
            self.assertEqual(list(counts), pattern)

    def test_start_skips_early_periods(self):
        print("counts: periods before the first whole count are left out")
        ck, fb = self.ring_and_fb([7, 24, 24, 24])
        self.assertEqual(phase.count_errors(ck, fb, 24)[0], 1)
        self.assertEqual(phase.count_errors(ck, fb, 24, start=fb[1] - 1e-12)[0], 0)

    def test_uncovered_or_short_records_fail(self):
        print("counts: ring edges that stop early, or one fb edge, must fail")
        ck, fb = self.ring_and_fb([24] * 4)
        with self.assertRaises(phase.MeasureError):
            phase.count_errors(ck[:50], fb, 24)
        with self.assertRaises(phase.MeasureError):
            phase.count_errors(ck, fb[:1], 24)

    def test_divider_delay(self):
        print("divider delay: 650 and 1300 ps from the ring edge that launched ck2")
        ck = 1e-9 + self.RING * np.arange(200)
        ck2 = ck[0::2] + 100e-12
        fb = ck[[24, 48, 72]] + 650e-12
        self.assertAlmostEqual(phase.divider_delay(ck, ck2, fb) * 1e12, 650.0, places=6)
        late = ck[[24, 48, 72]] + 1300e-12
        self.assertAlmostEqual(phase.divider_delay(ck, ck2, late) * 1e12, 1300.0, places=6)
        with self.assertRaises(phase.MeasureError):
            phase.divider_delay(ck, ck2, [0.5e-9])


class Signs(unittest.TestCase):
    """vctrl that steps by gain times the error at each comparison, with a ripple."""

    def record(self, errors, gain=1e7, ripple=1e-3):
        time = np.arange(0, (len(errors) + 1) * PERIOD, 10e-12)
        ref = PERIOD / 2 + PERIOD * np.arange(len(errors))
        vctrl = np.full_like(time, 0.9)
        for edge, error in zip(ref, errors):
            vctrl += gain * error * (time > max(edge, edge + error) + 0.3e-9)
        vctrl += ripple * np.sin(2 * np.pi * 1.2e9 * time)
        return time, vctrl, ref, np.array(errors)

    def test_right_signs(self):
        print("signs: a lagging fb raising vctrl and a leading one lowering it are right")
        time, vctrl, ref, errors = self.record([-1e-9, -600e-12, 400e-12, 300e-12])
        wrong, judged, changes = phase.sign_errors(time, vctrl, ref, errors, 100e-12)
        self.assertEqual((wrong, judged), (0, 4))
        np.testing.assert_allclose(changes, 1e7 * errors, atol=2e-4)

    def test_swapped_sign_found(self):
        print("signs: a pump that corrects the wrong way fails every cycle")
        time, vctrl, ref, errors = self.record([-1e-9, -600e-12, 400e-12], gain=-1e7)
        self.assertEqual(phase.sign_errors(time, vctrl, ref, errors, 100e-12)[:2], (3, 3))

    def test_one_wrong_cycle_in_either_place(self):
        print("signs: one wrong cycle is found first or last")
        for position in (0, 3):
            errors = [-800e-12, -500e-12, -300e-12, -200e-12]
            time, vctrl, ref, _ = self.record(errors)
            flipped = list(errors)
            flipped[position] = -flipped[position]
            wrong, judged, _ = phase.sign_errors(time, vctrl, ref, np.array(flipped), 100e-12)
            self.assertEqual((wrong, judged), (1, 4))

    def test_small_errors_not_judged(self):
        print("signs: errors under the threshold are left out")
        time, vctrl, ref, errors = self.record([-1e-9, 50e-12, -20e-12])
        self.assertEqual(phase.sign_errors(time, vctrl, ref, errors, 100e-12)[1], 1)

    def test_slip_or_short_record_fails(self):
        print("signs: a slipped cycle or a window past the record must fail")
        time, vctrl, ref, errors = self.record([-1e-9, -500e-12])
        with self.assertRaises(phase.MeasureError):
            phase.sign_errors(time, vctrl, ref, np.array([-1e-9, float("nan")]), 100e-12)
        with self.assertRaises(phase.MeasureError):
            phase.sign_errors(time[time < ref[-1] + 1e-9], vctrl[time < ref[-1] + 1e-9], ref, errors, 100e-12)

    def test_window_mean(self):
        print("window mean: a ramp averages to its middle")
        time = np.linspace(0, 10e-9, 101)
        self.assertAlmostEqual(phase.window_mean(time, time * 1e8, 2.05e-9, 4.05e-9), 0.305, places=9)


class Sequences(unittest.TestCase):
    def test_settle_index(self):
        print("settle index: first cycle after which the error stays inside")
        self.assertEqual(phase.settle_index([-1e-9, -500e-12, 200e-12, 50e-12, -20e-12, 10e-12], 100e-12), 3)
        self.assertEqual(phase.settle_index([10e-12, 0.0], 100e-12), 0)
        with self.assertRaises(phase.MeasureError):
            phase.settle_index([-1e-9, -500e-12, 200e-12], 100e-12)

    def test_sequence_error_known(self):
        print("sequence error: largest difference up to the settled cycle, share of the step")
        measured = np.array([-1e-9, -600e-12, -300e-12, -100e-12, -10e-12])
        model = np.array([-1e-9, -500e-12, -280e-12, -100e-12, -300e-12])
        self.assertAlmostEqual(phase.sequence_error(measured, model, 1e-9, 3), 0.1, places=12)
        self.assertAlmostEqual(phase.sequence_error(measured, model, 1e-9, 4), 0.29, places=12)

    def test_sequence_error_both_orders_and_sign(self):
        print("sequence error: either order, a halved or sign-swapped model is far off")
        measured = np.array([-1e-9, -600e-12, -300e-12, -100e-12])
        self.assertEqual(phase.sequence_error(measured, measured / 2, 1e-9, 3),
                         phase.sequence_error(measured / 2, measured, 1e-9, 3))
        self.assertAlmostEqual(phase.sequence_error(measured, measured / 2, 1e-9, 3), 0.5, places=12)
        self.assertAlmostEqual(phase.sequence_error(measured, -measured, 1e-9, 3), 2.0, places=12)

    def test_sequence_error_bad_input(self):
        print("sequence error: short, non-finite or stepless input must fail")
        with self.assertRaises(phase.MeasureError):
            phase.sequence_error([-1e-9, 0.0], [-1e-9], 1e-9, 1)
        with self.assertRaises(phase.MeasureError):
            phase.sequence_error([-1e-9, float("nan")], [-1e-9, 0.0], 1e-9, 1)
        with self.assertRaises(phase.MeasureError):
            phase.sequence_error([-1e-9], [-1e-9], 0.0, 0)


class SmallStep(unittest.TestCase):
    """A 50 ps step at cycle 30 on a lock at 40 ps: the response settles at cycle 37 and overshoots by 8 ps."""

    START = 30
    RESPONSE = np.array([-50, -30, -12, 0, 6, 8, 6, 3, 1, 0] + [0] * 12) * 1e-12

    def sequence(self, response=None, mean=40e-12, step_sign=1):
        response = self.RESPONSE if response is None else response
        return np.concatenate((np.full(self.START, mean), mean + step_sign * response))

    def test_known_response(self):
        print("small step: settles at the first cycle after which it stays within 5 ps, overshoot 16%")
        found = phase.small_step_response(self.sequence(), self.START, 50e-12)
        self.assertAlmostEqual(found["mean"], 40e-12, places=18)
        self.assertEqual(found["settled"], 7)
        self.assertAlmostEqual(found["overshoot"], 0.16, places=9)
        np.testing.assert_allclose(found["response"], self.RESPONSE, atol=1e-18)

    def test_no_overshoot_reads_zero(self):
        print("small step: a response that never crosses its mean has no overshoot")
        response = np.array([-50, -30, -15, -8, -4, -2, -1] + [0] * 15) * 1e-12
        self.assertEqual(phase.small_step_response(self.sequence(response), self.START, 50e-12)["overshoot"], 0.0)

    def test_step_of_the_other_sign(self):
        print("small step: an earlier reference gives the same settling and overshoot, mirrored")
        found = phase.small_step_response(self.sequence(step_sign=-1), self.START, -50e-12)
        self.assertEqual(found["settled"], 7)
        self.assertAlmostEqual(found["overshoot"], 0.16, places=9)
        share, _ = phase.small_step_error(self.sequence(step_sign=-1), self.sequence(self.RESPONSE / 2, step_sign=-1),
                                          self.START, -50e-12)
        self.assertAlmostEqual(share, 0.5, places=9)

    def test_error_against_the_declared_sign_fails(self):
        print("small step: an error that rises after a later reference must fail")
        with self.assertRaises(phase.MeasureError):
            phase.small_step_response(self.sequence(step_sign=-1), self.START, 50e-12)
        with self.assertRaises(phase.MeasureError):
            phase.small_step_response(self.sequence(self.RESPONSE / 10), self.START, 50e-12)

    def test_halved_model_and_own_means(self):
        print("small step: a halved model reads 50%, a model locked 7 ps off reads 0%")
        measured = self.sequence()
        share, found = phase.small_step_error(measured, self.sequence(self.RESPONSE / 2), self.START, 50e-12)
        self.assertAlmostEqual(share, 0.5, places=9)
        self.assertEqual(found["settled"], 7)
        share, _ = phase.small_step_error(measured, self.sequence(mean=47e-12), self.START, 50e-12)
        self.assertAlmostEqual(share, 0.0, places=9)

    def test_worst_first_or_last_and_the_end_of_the_comparison(self):
        print("small step: the worst cycle is found first or last, and cycles after the settled one are left out")
        for first, last in ((20e-12, 10e-12), (10e-12, 20e-12)):
            model = self.sequence()
            model[self.START] += first
            model[self.START + 7] += last
            model[self.START + 9] += 45e-12
            share, _ = phase.small_step_error(self.sequence(), model, self.START, 50e-12)
            self.assertAlmostEqual(share, 0.4, places=9)

    def test_never_settled_or_too_short_fails(self):
        print("small step: a run that never settles within 5 ps, or settles too near its end, must fail")
        ringing = np.array([-50, -30, -12] + [8, -8] * 10) * 1e-12
        with self.assertRaises(phase.MeasureError):
            phase.small_step_response(self.sequence(ringing), self.START, 50e-12)
        late = np.array([-50, -45, -40, -35, -30, -25, -20, -16, -14, -12, -10, -9, -8, -7, -6, -6, -6]
                        + [0] * 5) * 1e-12
        self.assertEqual(phase.settle_index(late - np.mean(late[-10:]), 5e-12), 12)
        with self.assertRaises(phase.MeasureError):
            phase.small_step_response(self.sequence(late), self.START, 50e-12)

    def test_missing_garbled_or_unequal_sequences_fail(self):
        print("small step: empty, garbled, slipped, unequal or misplaced sequences must fail")
        measured = self.sequence()
        slipped = measured.copy()
        slipped[self.START + 3] = float("nan")
        cases = [([], []), (None, measured), (["a", "b"], measured), (measured, ["x"] * len(measured)),
                 (slipped, measured), (measured, slipped), (measured, measured[:-1]), (measured[:-1], measured)]
        for first, second in cases:
            with self.assertRaises(phase.MeasureError):
                phase.small_step_error(first, second, self.START, 50e-12)
        for start in (0, len(measured) - 5, len(measured) + 3):
            with self.assertRaises(phase.MeasureError):
                phase.small_step_response(measured, start, 50e-12)
        with self.assertRaises(phase.MeasureError):
            phase.small_step_response(measured, self.START, 0.0)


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
