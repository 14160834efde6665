# Model bench tests

import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import model  # noqa: E402

CASES = ROOT / "tests" / "cases" / "blocks" / "model"
FAKE = ROOT / "tests" / "cases" / "blocks" / "fake_model.py"


def figures(case):
    with tempfile.TemporaryDirectory() as folder:
        return model.model_figures(CASES / case / "params.txt", folder, program=FAKE)


class ModelCalls(unittest.TestCase):
    def test_known(self):
        print("model bench: calls to a stand-in model")
        found = figures("good")
        self.assertEqual(found, {"cold_start_us": 7.76, "holdover_drift_pct": 1.3885, "phase_margin_min_deg": 52.5,
                                 "margin_searched_deg": 41.5, "crossover_low_mhz": 2.71, "crossover_high_mhz": 3.12,
                                 "detector_gain_ratio": 2.0017, "kvco_over_f_spread": 1.212, "icp_r_v": 0.4213})

    def test_missing_searched_figure_fails(self):
        with self.assertRaises(model.MeasureError):
            figures("missing_searched")

    def test_missing_figure_fails(self):
        with self.assertRaises(model.MeasureError):
            figures("missing_figure")

    def test_failed_check_fails(self):
        with self.assertRaises(model.MeasureError):
            figures("failing")

    def test_garbled_output_fails(self):
        with self.assertRaises(model.MeasureError):
            figures("garbled")

    def test_missing_program_fails(self):
        with self.assertRaises(model.MeasureError):
            model.model_figures(CASES / "good" / "params.txt", CASES / "good", program=CASES / "no_model")


class Summary(unittest.TestCase):
    def params(self, idle, charge):
        volts = model.PUMP_VOLTAGES
        return {
            "filter_r_ohm": 7000.0, "filter_c1_f": 45e-12, "filter_c2_f": 3e-12,
            "pump_up_a": [60e-6] * len(volts), "pump_dn_a": [55e-6] * len(volts),
            "pump_idle_a": idle, "pump_cycle_charge_c": charge,
            "pfd_reset_pulse_s": 250e-12, "pfd_dead_zone_s": 0.0, "pfd_limited_pulse_s": 0.6e-9,
            "pfd_missing_edge_charge_c": -30e-15, "div_delay_s": 500e-12,
            "ring_band_0_hz": [1.5e9, 2.8e9], "ring_band_15_hz": [0.4e9, 0.9e9],
            "vmid_v": 0.9, "preset_r_ohm": 5400.0, "ring_lag_s": 1.5e-9,
            "pfd_gain_static_s": [42e-12, -8e-12, 30e-12],
        }

    def test_worst_in_both_orders(self):
        idle = [1e-12, -3e-12, 2e-12, 0.5e-12, 0.0]
        charge = [1e-15, 2e-15, -4e-15, 0.0, 3e-15]
        for order in (1, -1):
            with self.subTest(order=order):
                found = dict(model.summary(self.params(idle[::order], charge[::order])))
                self.assertAlmostEqual(found["pump_idle_max_na"], 0.003)
                self.assertAlmostEqual(found["cycle_charge_max_fc"], 4.0)

    def test_units(self):
        found = dict(model.summary(self.params([0.0] * 5, [0.0] * 5)))
        self.assertAlmostEqual(found["filter_r_kohm"], 7.0)
        self.assertAlmostEqual(found["filter_c1_pf"], 45.0)
        self.assertAlmostEqual(found["reset_ps"], 250.0)
        self.assertAlmostEqual(found["limited_pulse_ns"], 0.6)
        self.assertAlmostEqual(found["band15_ghz_04"], 0.4)
        self.assertAlmostEqual(found["band0_ghz_14"], 2.8)
        self.assertAlmostEqual(found["ring_lag_ns"], 1.5)
        self.assertAlmostEqual(found["static_phase_min_ps"], -8.0)
        self.assertAlmostEqual(found["static_phase_max_ps"], 42.0)


COLDSTART = """coldstart ratio 0 (N = 16): band 13, vctrl 0.8660 V, lock 1, cal_fail 0, cold_start_us_r0 = 7.160
coldstart ratio 1 (N = 18): band 11, vctrl 0.9012 V, lock 1, cal_fail 0, cold_start_us_r1 = 7.400
coldstart ratio 2 (N = 20): band 9, vctrl 0.8405 V, lock 1, cal_fail 0, cold_start_us_r2 = 7.760
coldstart ratio 3 (N = 22): band 8, vctrl 0.9631 V, lock 1, cal_fail 0, cold_start_us_r3 = 7.020
coldstart ratio 4 (N = 24): band 7, vctrl 0.8682 V, lock 1, cal_fail 0, cold_start_us_r4 = 7.300
worst at ratio 2
cold_start_us = 7.760
"""


class LockPoints(unittest.TestCase):
    def test_known(self):
        print("model bench: lock points of the cold start")
        found = model.lock_points(COLDSTART)
        self.assertEqual(found[0], (13, 0.866))
        self.assertEqual(found[4], (7, 0.8682))
        self.assertEqual(len(found), 5)

    def test_missing_ratio_fails(self):
        text = "\n".join(line for line in COLDSTART.splitlines() if "ratio 3" not in line)
        with self.assertRaises(model.MeasureError):
            model.lock_points(text)

    def test_unlocked_fails(self):
        with self.assertRaises(model.MeasureError):
            model.lock_points(COLDSTART.replace("vctrl 0.9012 V, lock 1", "vctrl 0.9012 V, lock 0"))

    def test_garbled_fails(self):
        for bad in (COLDSTART.replace("vctrl 0.8405 V", "vctrl 0.84.05 V"),
                    COLDSTART.replace("band 9, vctrl", "band nine, vctrl"),
                    COLDSTART + COLDSTART.splitlines()[0] + "\n"):
            with self.subTest(), self.assertRaises(model.MeasureError):
                model.lock_points(bad)

    def test_voltages_merged_and_rising(self):
        points = model.lock_points(COLDSTART)
        self.assertEqual([round(v, 4) for v in model.lock_voltages(points, merge=3e-3)],
                         [0.8405, 0.8671, 0.9012, 0.9631])
        self.assertEqual([round(v, 4) for v in model.lock_voltages(points, merge=30e-3)], [0.8582, 0.9012, 0.9631])
        self.assertEqual(len(model.lock_voltages(points, merge=0.0)), 5)


class LagPoint(unittest.TestCase):
    VOLTS = [0.4, 0.9, 1.4]

    def test_band_nearest_the_middle(self):
        print("model bench: band of the ring lag")
        ring = {3: [1.0e9, 1.5e9, 1.8e9], 5: [0.8e9, 1.2e9, 1.5e9], 9: [0.6e9, 0.9e9, 1.25e9]}
        self.assertEqual(model.lag_point(ring, self.VOLTS), (5, 0.9))
        ring[5], ring[3] = ring[3], ring[5]
        self.assertEqual(model.lag_point(ring, self.VOLTS), (3, 0.9))

    def test_interpolated_voltage(self):
        band, volts = model.lag_point({2: [1.0e9, 1.4e9, 1.8e9]}, self.VOLTS)
        self.assertAlmostEqual(volts, 0.65)

    def test_no_band_fails(self):
        with self.assertRaises(model.MeasureError):
            model.lag_point({0: [1.3e9, 1.5e9, 1.8e9]}, self.VOLTS)


if __name__ == "__main__":
    unittest.main()
