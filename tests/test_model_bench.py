# Model bench tests

import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import model  # noqa: E402

CASES = ROOT / "tests" / "cases" / "blocks" / "model"
FAKE = ROOT / "tests" / "cases" / "blocks" / "fake_model.py"


def figures(case):
    return model.model_figures(CASES / case / "params.txt", CASES / case, program=FAKE)


class Figures(unittest.TestCase):
    def test_reads_whole_lines_only(self):
        print("model bench: figure lines")
        text = "coldstart ratio 0 (N = 16): cold_start_us_r0 = 7.160\ncold_start_us = 7.76\n"
        self.assertEqual(model.figures_of(text), {"cold_start_us": 7.76})

    def test_garbled_number_fails(self):
        with self.assertRaises(model.BenchError):
            model.figures_of("holdover_drift_pct = 1.2.3\n")

    def test_not_finite_fails(self):
        for word in ("nan", "inf", "-inf"):
            with self.subTest(word=word), self.assertRaises(model.BenchError):
                model.figures_of(f"phase_margin_min_deg = {word}\n")

    def test_repeated_figure_fails(self):
        with self.assertRaises(model.BenchError):
            model.figures_of("cold_start_us = 7\ncold_start_us = 8\n")


class ModelCalls(unittest.TestCase):
    def test_known(self):
        print("model bench: calls to a stand-in model")
        found = figures("good")
        self.assertEqual(found, {"cold_start_us": 7.76, "holdover_drift_pct": 1.3885, "phase_margin_min_deg": 52.5})

    def test_missing_figure_fails(self):
        with self.assertRaises(model.BenchError):
            figures("missing_figure")

    def test_failed_check_fails(self):
        with self.assertRaises(model.BenchError):
            figures("failing")

    def test_garbled_output_fails(self):
        with self.assertRaises(model.BenchError):
            figures("garbled")

    def test_missing_program_fails(self):
        with self.assertRaises(model.BenchError):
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
            "vmid_v": 0.9, "preset_r_ohm": 5400.0,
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


if __name__ == "__main__":
    unittest.main()
