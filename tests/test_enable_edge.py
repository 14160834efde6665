"""Tests of the enable-edge experiment's measurements"""

import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "enable_edge"
sys.path.insert(0, str(ROOT / "bench"))
import enable_edge  # noqa: E402

LEVEL = 0.9
NS = 1e-9


def trapezoid(spans, stop=10 * NS, edge=10e-12, high=1.8, grid=None):
    points = [(0.0, 0.0)]
    for rise, fall in spans:
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, high), (fall - edge / 2, high), (fall + edge / 2, 0.0)]
    points.append((stop, 0.0))
    time = np.array([t for t, _ in points])
    value = np.array([v for _, v in points])
    if grid is None:
        return time, value
    return grid, np.interp(grid, time, value)


def known():
    return enable_edge.load_record(CASES / "known", "first_50ps.dat")


def known_figures(held=False):
    run = enable_edge.plan("first", -50e-12, 0.0)
    if held:
        run["load"] = "held"
    return enable_edge.figures(known(), run, LEVEL)


class Spans(unittest.TestCase):
    def test_pulse_width(self):
        print("enable edge: a 2 ns pulse reads 2 ns")
        time, value = trapezoid([(1 * NS, 3 * NS)])
        spans = enable_edge.high_spans(time, value, LEVEL, 0.5 * NS, 5 * NS)
        self.assertEqual(len(spans), 1)
        self.assertAlmostEqual(spans[0][0], 1 * NS, delta=1e-15)
        self.assertAlmostEqual(spans[0][1], 3 * NS, delta=1e-15)
        self.assertAlmostEqual(enable_edge.high_width(time, value, LEVEL, 0.5 * NS, 5 * NS), 2 * NS, delta=1e-15)

    def test_clipped_by_the_window(self):
        print("enable edge: a pulse high at the window's start counts from the start")
        time, value = trapezoid([(1 * NS, 3 * NS)])
        spans = enable_edge.high_spans(time, value, LEVEL, 2 * NS, 5 * NS)
        self.assertAlmostEqual(spans[0][0], 2 * NS, delta=1e-15)
        self.assertAlmostEqual(spans[0][1] - spans[0][0], 1 * NS, delta=1e-15)

    def test_window_outside_the_record_fails(self):
        print("enable edge: a window past the record must fail")
        time, value = trapezoid([(1 * NS, 3 * NS)])
        with self.assertRaises(enable_edge.MeasureError):
            enable_edge.high_spans(time, value, LEVEL, 5 * NS, 20 * NS)
        with self.assertRaises(enable_edge.MeasureError):
            enable_edge.high_spans(time, value, LEVEL, 5 * NS, 4 * NS)
        with self.assertRaises(enable_edge.MeasureError):
            enable_edge.high_spans(time, value[:-1], LEVEL, 0.5 * NS, 5 * NS)

    def test_gated_width_either_way(self):
        print("enable edge: a request gated by a late enable counts from the enable, either way round")
        grid = np.linspace(0, 10 * NS, 10001)
        time, request = trapezoid([(1 * NS, 3 * NS)], grid=grid)
        _, enable = trapezoid([(2.5 * NS, 9 * NS)], grid=grid)
        self.assertAlmostEqual(enable_edge.gated_width(time, request, enable, LEVEL, 0.5 * NS, 9.5 * NS),
                               0.5 * NS, delta=1e-15)
        self.assertAlmostEqual(enable_edge.gated_width(time, enable, request, LEVEL, 0.5 * NS, 9.5 * NS),
                               0.5 * NS, delta=1e-15)
        _, always = trapezoid([(0.2 * NS, 9.8 * NS)], grid=grid)
        self.assertAlmostEqual(enable_edge.gated_width(time, request, always, LEVEL, 0.5 * NS, 9.5 * NS),
                               2 * NS, delta=1e-15)


class Cycles(unittest.TestCase):
    def test_charges(self):
        print("enable edge: the first comparison carries -19.5 fC, the later ones -3 fC")
        cycles = known_figures()["cycles"]
        for cycle, charge in zip(cycles, (-19.5e-15, -3e-15, -3e-15)):
            self.assertAlmostEqual(cycle["charge"], charge, delta=0.01e-15)

    def test_error_sign_and_widths(self):
        print("enable edge: fb 50 ps early reads -50 ps, and the enabled DN request runs 375 ps")
        first, second, _ = known_figures()["cycles"]
        self.assertAlmostEqual(first["error"], -50e-12, delta=0.01e-12)
        self.assertAlmostEqual(first["dn_width"], 375e-12, delta=0.01e-12)
        self.assertAlmostEqual(first["up_width"], 100e-12, delta=0.01e-12)
        self.assertAlmostEqual(first["net_width"], -275e-12, delta=0.01e-12)
        self.assertAlmostEqual(first["net_switch"], -325e-12, delta=0.01e-12)
        self.assertAlmostEqual(second["dn_width"], 150e-12, delta=0.01e-12)
        self.assertAlmostEqual(second["net_width"], -50e-12, delta=0.01e-12)
        self.assertAlmostEqual(second["net_switch"], -50e-12, delta=0.01e-12)

    def test_switch_and_output_delays(self):
        print("enable edge: the DN switch leads by 125 ps after the enable, and by 400 ps later")
        first, second, _ = known_figures()["cycles"]
        self.assertAlmostEqual(first["dn_switch_on"], 125e-12, delta=0.01e-12)
        self.assertTrue(math.isnan(first["dn_output"]))
        self.assertAlmostEqual(second["dn_switch_on"], 400e-12, delta=0.01e-12)
        self.assertAlmostEqual(second["dn_output"], 200e-12, delta=0.01e-12)

    def test_vctrl_change_and_lead(self):
        print("enable edge: vctrl falls by 3.9 and 0.6 mV, pump_en leads fb by 25 ps")
        found = known_figures()
        self.assertAlmostEqual(found["cycles"][0]["vctrl_change"], -3.9e-3, delta=1e-6)
        self.assertAlmostEqual(found["cycles"][1]["vctrl_change"], -0.6e-3, delta=1e-6)
        self.assertAlmostEqual(found["lead"], 25e-12, delta=0.01e-12)
        self.assertAlmostEqual(found["state"]["v(xcp.pc)"], 1.3)
        self.assertTrue(math.isnan(known_figures(held=True)["cycles"][0]["vctrl_change"]))

    def test_missing_or_doubled_fb_edge_fails(self):
        print("enable edge: a cycle without its fb edge, or with two, must fail")
        record = known()
        flat = dict(record, **{"v(fb)": np.zeros_like(record["v(fb)"])})
        with self.assertRaisesRegex(enable_edge.MeasureError, "fb rises 0 times"):
            enable_edge.cycle_figures(flat, 25 * NS, LEVEL)
        time = np.union1d(record["time"], np.arange(24 * NS, 31 * NS, 5e-12))
        _, doubled = trapezoid([(24.95 * NS, 25.5 * NS), (26 * NS, 30 * NS)], stop=record["time"][-1], grid=time)
        twice = {name: np.interp(time, record["time"], value) for name, value in record.items()}
        twice.update({"time": time, "v(fb)": doubled})
        with self.assertRaisesRegex(enable_edge.MeasureError, "fb rises 2 times"):
            enable_edge.cycle_figures(twice, 25 * NS, LEVEL)

    def test_enable_that_never_rises_fails(self):
        print("enable edge: a run planned with an enable ramp but none recorded must fail")
        record = known()
        flat = dict(record, **{"v(pump_en)": np.zeros_like(record["v(pump_en)"])})
        with self.assertRaisesRegex(enable_edge.MeasureError, "pump_en rises 0 times"):
            enable_edge.figures(flat, enable_edge.plan("first", -50e-12, 0.0), LEVEL)


class Inputs(unittest.TestCase):
    def test_bad_tables_fail(self):
        for case in ("garbled", "nocolumn", "short", "hole"):
            print(f"enable edge: the {case} table must fail")
            with self.assertRaises(enable_edge.MeasureError):
                enable_edge.load_record(CASES / case, "first_50ps.dat")
        with self.assertRaises(enable_edge.MeasureError):
            enable_edge.load_record(CASES / "known", "absent.dat")

    def test_time_must_rise(self):
        print("enable edge: a record whose time runs back must fail")
        with self.assertRaises(enable_edge.MeasureError):
            enable_edge.check_record([0.0, 2.0, 1.0], [[0.0, 0.0, 0.0]])
        with self.assertRaises(enable_edge.MeasureError):
            enable_edge.check_record([0.0, 1.0, 2.0], [[0.0, 0.0]])

    def test_start_voltage(self):
        print("enable edge: the start voltage comes from ENABLE_VCTRL or the corner, and nothing else")
        self.assertEqual(enable_edge.start_voltage({"SIGNOFF_CORNER": "tt"}), 0.8880)
        self.assertEqual(enable_edge.start_voltage({"SIGNOFF_CORNER": "ss_hot"}), 0.8168)
        self.assertEqual(enable_edge.start_voltage({"SIGNOFF_CORNER": "tt", "ENABLE_VCTRL": "0.85"}), 0.85)
        for environment in ({"SIGNOFF_CORNER": "nokit"}, {"SIGNOFF_CORNER": "tt", "ENABLE_VCTRL": "high"},
                            {"SIGNOFF_CORNER": "tt", "ENABLE_VCTRL": "1.7"}):
            with self.assertRaises(enable_edge.MeasureError):
                enable_edge.start_voltage(environment)

    def test_script_fails_without_a_corner(self):
        print("enable edge: the script exits non-zero at an unknown corner")
        environment = {key: value for key, value in os.environ.items() if not key.startswith(("SIGNOFF_", "ENABLE_"))}
        environment["SIGNOFF_CORNER"] = "nokit"
        done = subprocess.run([sys.executable, str(ROOT / "bench" / "enable_edge.py")], cwd=ROOT, env=environment,
                              capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("bench_cpu_s", done.stdout)


class Split(unittest.TestCase):
    CHARGES = {"first": -26.5e-15, "paired": -8.0e-15, "idle": -8.5e-15, "steady": -9.1e-15, "held": -9.2e-15}

    def test_parts(self):
        print("enable edge: the parts of the excess add up to first less held")
        parts = enable_edge.split(self.CHARGES)
        expected = {"dnreq": -18.5e-15, "enable": 0.5e-15, "idle": 0.6e-15, "filter": 0.1e-15, "excess": -17.3e-15}
        for name, value in expected.items():
            self.assertAlmostEqual(parts[name], value, delta=1e-20, msg=name)
        self.assertAlmostEqual(sum(parts[name] for name in ("dnreq", "enable", "idle", "filter")),
                               parts["excess"], delta=1e-20)

    def test_order_of_the_runs(self):
        print("enable edge: swapping the first and held runs turns the excess round")
        swapped = dict(self.CHARGES, first=self.CHARGES["held"], held=self.CHARGES["first"])
        self.assertAlmostEqual(enable_edge.split(swapped)["excess"], 17.3e-15, delta=1e-20)

    def test_missing_or_bad_run_fails(self):
        print("enable edge: a missing or non-finite run must fail")
        for name in self.CHARGES:
            with self.assertRaises(enable_edge.MeasureError):
                enable_edge.split({key: value for key, value in self.CHARGES.items() if key != name})
        with self.assertRaises(enable_edge.MeasureError):
            enable_edge.split(dict(self.CHARGES, idle=math.nan))


class Plans(unittest.TestCase):
    def test_first_run(self):
        print("enable edge: the first run has a lone fb edge and its enable ends at the fb input's edge")
        run = enable_edge.plan("first", -50e-12, 40e-12)
        self.assertEqual(run["ref_edges"], run["measured"])
        self.assertEqual(len(run["fb_edges"]), len(run["measured"]) + 1)
        self.assertAlmostEqual(run["fb_edges"][0], enable_edge.FIRST_EDGE)
        fb_input = run["measured"][0] - 50e-12 + 40e-12
        self.assertAlmostEqual(run["rise"] + enable_edge.ENABLE_RAMP, fb_input, delta=1e-16)
        self.assertAlmostEqual(run["rise"] + enable_edge.ENABLE_RAMP / 2, fb_input - 25e-12, delta=1e-16)

    def test_paired_and_steady_runs(self):
        print("enable edge: paired runs lead with one locked pair, steady runs with five")
        paired = enable_edge.plan("paired", -1e-9, 0.0)
        self.assertEqual(paired["ref_edges"][0], paired["fb_edges"][0])
        self.assertEqual(len(paired["ref_edges"]), 1 + enable_edge.MEASURED_CYCLES)
        steady = enable_edge.plan("steady", -1e-9, 0.0)
        self.assertEqual(steady["ref_edges"][:5], steady["fb_edges"][:5])
        self.assertAlmostEqual(steady["fb_edges"][5] - steady["ref_edges"][5], -1e-9)
        self.assertIsNone(steady["rise"])
        self.assertAlmostEqual(enable_edge.plan("idle", -1e-9, 0.0)["rise"],
                               paired["measured"][0] - enable_edge.PERIOD / 2)

    def test_unknown_run_fails(self):
        print("enable edge: an unknown run must fail")
        with self.assertRaises(enable_edge.MeasureError):
            enable_edge.plan("nokit", -50e-12, 0.0)


class Decks(unittest.TestCase):
    def experiment(self, folder):
        return enable_edge.Experiment(0.888, folder=folder, header="header.spice", netlist="cells.spice", vdd=1.8)

    def test_filter_deck(self):
        print("enable edge: the filter deck senses the pump's pin and ramps pump_en")
        with tempfile.TemporaryDirectory() as folder:
            text = self.experiment(folder).deck(enable_edge.plan("first", -50e-12, 40e-12))
        self.assertIn("xcp up upb dn dnb pump_en preset presetb biasp biasn vmid vcp vdd vss cpump", text)
        self.assertIn("vsense vcp vctrl 0", text)
        self.assertIn("xlpf vctrl preset presetb vmid vdd vss lpf", text)
        self.assertIn(".ic v(vctrl)=0.88800 v(xlpf.nz)=0.88800", text)
        self.assertRegex(text, r"vpen pump_en 0 pwl\(0 0 2\.494e-08 0 2\.499e-08 1\.8\)")
        self.assertNotIn("vhold", text)

    def test_held_and_tied_decks(self):
        print("enable edge: the held deck holds vctrl, and a tied enable goes to a rail")
        with tempfile.TemporaryDirectory() as folder:
            held = self.experiment(folder).deck(enable_edge.plan("held", -50e-12, 0.0))
            disabled = self.experiment(folder).deck(enable_edge.plan("disabled", -50e-12, 0.0))
        self.assertIn("vhold vctrl 0 pwl(0 0.888)", held)
        self.assertIn("vpen pump_en vdd 0", held)
        self.assertNotIn("xlpf", held)
        self.assertIn("vpen pump_en vss 0", disabled)


if __name__ == "__main__":
    unittest.main()
