# Start-up bench measurement tests

import importlib.util
import math
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import startup  # noqa: E402

CASES = ROOT / "tests" / "cases" / "startup"

# Load the case writer under its own name, since other case folders hold a make_cases.py too
spec = importlib.util.spec_from_file_location("startup_cases", CASES / "make_cases.py")
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)

BIAS = ["v(vdd)", "i(viref)", "i(vifloor)", "v(vctrl)", "v(vmid)"]
EVERY = ["v(vdd)", "v(fb)", "v(outp)", "v(outn)"]


def bias_case(name="known"):
    time, waves = startup.read_table(CASES / "bias" / f"{name}.dat", BIAS)
    return time, dict(zip(BIAS, waves))


def every_case(name="known"):
    time, waves = startup.read_table(CASES / "every" / f"{name}.dat", EVERY)
    return time, dict(zip(EVERY, waves))


class Settling(unittest.TestCase):
    def test_rising_current(self):
        print("startup: iref rising to its final value settles at tau ln 50 after the ramp")
        time, waves = bias_case()
        found = startup.settle_time(time, waves["i(viref)"], cases.IREF, cases.END)
        self.assertAlmostEqual(found, cases.IREF_TAU * math.log(50), delta=2e-9)

    def test_falling_current(self):
        print("startup: ifloor falling to its final value, entered from above")
        time, waves = bias_case()
        found = startup.settle_time(time, waves["i(vifloor)"], cases.IFLOOR, cases.END)
        self.assertAlmostEqual(found, cases.IFLOOR_TAU * math.log(cases.IFLOOR_OVERSHOOT / 0.02), delta=2e-9)

    def test_settled_before_the_end_of_the_ramp(self):
        print("startup: a value inside the band before the ramp ends gives a negative time")
        time = np.linspace(0, 4e-6, 401)
        value = 1e-5 * np.minimum(1.0, time / 1e-6)
        found = startup.settle_time(time, value, 1e-5, 2e-6)
        self.assertAlmostEqual(found, 0.98e-6 - 2e-6, delta=1e-9)

    def test_unsettled_end_fails(self):
        print("startup: a value outside the band at the end of the record fails")
        time, waves = bias_case()
        with self.assertRaises(startup.StartupError):
            startup.settle_time(time, waves["i(viref)"], cases.IREF * 1.05, cases.END)

    def test_final_value_must_be_positive(self):
        print("startup: a final value of zero or below fails")
        time, waves = bias_case()
        for final in (0.0, -cases.IREF):
            with self.assertRaises(startup.StartupError):
                startup.settle_time(time, -waves["i(viref)"], final, cases.END)

    def test_record_must_span_the_ramp_end(self):
        print("startup: a record that ends before the ramp does fails")
        time, waves = bias_case()
        with self.assertRaises(startup.StartupError):
            startup.settle_time(time, waves["i(viref)"], cases.IREF, time[-1] + 1e-9)

    def test_bias_settle_takes_the_later_run_and_current(self):
        print("startup: bias_settle picks the latest current of the latest run, in both orders")
        early = ({"iref": 0.2e-6, "ifloor": 0.5e-6, "icopy": 3e-6}, 1e-3)
        late = ({"iref": 0.9e-6, "ifloor": -0.1e-6, "icopy": 0.0}, 2e-3)
        for runs in ({"fast": early, "slow": late}, {"slow": late, "fast": early}):
            name, value = startup.bias_settle(runs)
            self.assertEqual(name, "slow")
            self.assertAlmostEqual(value, 0.9e-6)

    def test_bias_settle_is_zero_when_settled_during_the_ramp(self):
        print("startup: bias_settle is zero when both runs settled before their ramps ended")
        runs = {"fast": ({"iref": -0.2e-6, "ifloor": -0.5e-6}, 0.0), "slow": ({"iref": -7e-6, "ifloor": -1e-6}, 0.0)}
        self.assertEqual(startup.bias_settle(runs), ("fast", 0.0))


class Start(unittest.TestCase):
    def test_half_current(self):
        print("startup: time and supply at which ifloor first reaches half its final value")
        time, waves = bias_case()
        moment, volts = startup.reach(time, waves["i(vifloor)"], waves["v(vdd)"], 0.5 * cases.IFLOOR)
        share = 0.5 / (1 + cases.IFLOOR_OVERSHOOT)
        self.assertAlmostEqual(volts, cases.VDD * share, delta=2e-3)
        self.assertAlmostEqual(moment, cases.RAMP_START + cases.RAMP * share, delta=2e-9)

    def test_never_reached_fails(self):
        print("startup: a current that never reaches the level fails")
        time, waves = bias_case()
        with self.assertRaises(startup.StartupError):
            startup.reach(time, waves["i(viref)"], waves["v(vdd)"], 2 * cases.IREF)


class Vmid(unittest.TestCase):
    def test_known_gap(self):
        print("startup: |vctrl - vmid| 3 us after the ramp, vctrl below vmid")
        time, waves = bias_case()
        start = cases.END + 3e-6
        found = startup.largest_gap(time, waves["v(vctrl)"], waves["v(vmid)"], start, start + 0.1e-6)
        expected = abs(cases.VCTRL_OFFSET) * math.exp(-3e-6 / cases.VCTRL_TAU)
        self.assertAlmostEqual(found, expected, delta=1e-6)

    def test_gap_either_sign(self):
        print("startup: the gap is the same with vctrl and vmid swapped")
        time, waves = bias_case()
        start = cases.END + 3e-6
        forward = startup.largest_gap(time, waves["v(vctrl)"], waves["v(vmid)"], start, start + 0.1e-6)
        backward = startup.largest_gap(time, waves["v(vmid)"], waves["v(vctrl)"], start, start + 0.1e-6)
        self.assertEqual(forward, backward)

    def test_window_beyond_the_record_fails(self):
        print("startup: a window past the end of the record fails")
        time, waves = bias_case()
        with self.assertRaises(startup.StartupError):
            startup.largest_gap(time, waves["v(vctrl)"], waves["v(vmid)"], time[-1] - 50e-9, time[-1] + 50e-9)

    def test_worst_in_both_orders(self):
        print("startup: worst picks the larger of unequal figures in both orders")
        self.assertEqual(startup.worst({"fast": 3e-3, "slow": 7e-3}), ("slow", 7e-3))
        self.assertEqual(startup.worst({"slow": 7e-3, "fast": 3e-3}), ("slow", 7e-3))
        self.assertEqual(startup.worst({"fast": 9e-3, "slow": 7e-3}), ("fast", 9e-3))

    def test_worst_refuses_nothing_and_nan(self):
        print("startup: worst of nothing or of a value that is not a number fails")
        with self.assertRaises(startup.StartupError):
            startup.worst({})
        with self.assertRaises(startup.StartupError):
            startup.worst({"fast": float("nan"), "slow": 1.0})


class Edges(unittest.TestCase):
    def test_known_outputs(self):
        print("startup: outn held high through the ramp has no edge, outp's glitch has two")
        time, waves = every_case()
        held = startup.edges(time, waves["v(outn)"], waves["v(vdd)"])
        glitch = startup.edges(time, waves["v(outp)"], waves["v(vdd)"])
        self.assertEqual(held, [])
        self.assertEqual([rising for _, rising in glitch], [True, False])
        self.assertAlmostEqual(glitch[0][0], cases.GLITCH[0], delta=5e-9)
        self.assertAlmostEqual(glitch[1][0], cases.GLITCH[1], delta=5e-9)

    def test_pair_apart_from_the_start(self):
        print("startup: a pair apart from the least supply on, with outp's glitch")
        time, waves = every_case()
        apart, first, second = startup.pair_edges(time, waves["v(outp)"], waves["v(outn)"], waves["v(vdd)"])
        self.assertAlmostEqual(apart, cases.RAMP_START + cases.RAMP * startup.EDGE_SUPPLY / cases.VDD, delta=5e-9)
        self.assertEqual([rising for _, rising in first], [True, False])
        self.assertEqual(second, [])

    def test_pair_arrival_is_no_edge(self):
        print("startup: outputs leaving one common level for their held levels make no edge")
        time, waves = every_case("arrival")
        self.assertEqual(len(startup.edges(time, waves["v(outn)"], waves["v(vdd)"])), 1)
        apart, first, second = startup.pair_edges(time, waves["v(outp)"], waves["v(outn)"], waves["v(vdd)"])
        self.assertAlmostEqual(apart, cases.RAMP_START + cases.RAMP * cases.SPLIT_VDD / cases.VDD, delta=5e-9)
        self.assertEqual((first, second), ([], []))

    def test_pair_never_apart_fails(self):
        print("startup: a pair that is never driven apart fails")
        time, waves = every_case("together")
        with self.assertRaises(startup.StartupError):
            startup.pair_edges(time, waves["v(outp)"], waves["v(outn)"], waves["v(vdd)"])

    def test_hysteresis(self):
        print("startup: wander inside the band is no edge, a full swing is")
        time = np.linspace(0, 1e-6, 1001)
        supply = np.full_like(time, 1.8)
        wander = 0.9 + 0.3 * np.sin(2 * math.pi * time / 100e-9)
        self.assertEqual(startup.edges(time, wander, supply), [])
        swing = 0.9 + 0.9 * np.sin(2 * math.pi * time / 100e-9)
        self.assertEqual(len(startup.edges(time, swing, supply)), 19)

    def test_unpowered_glitch_is_not_read(self):
        print("startup: a swing below the least supply is not read")
        time = np.linspace(0, 1e-6, 1001)
        supply = 1.8 * time / 1e-6
        value = np.where((time > 0.1e-6) & (time < 0.2e-6), supply, 0.0)
        self.assertEqual(startup.edges(time, value, supply), [])
        value = np.where((time > 0.5e-6) & (time < 0.6e-6), supply, 0.0)
        self.assertEqual(len(startup.edges(time, value, supply)), 2)

    def test_supply_never_up_fails(self):
        print("startup: a supply that never reaches the least level fails")
        time = np.linspace(0, 1e-6, 11)
        with self.assertRaises(startup.StartupError):
            startup.edges(time, np.zeros(11), np.full(11, 0.3))

    def test_swapped_thresholds_fail(self):
        print("startup: thresholds in the wrong order fail")
        time = np.linspace(0, 1e-6, 11)
        with self.assertRaises(startup.StartupError):
            startup.edges(time, np.zeros(11), np.full(11, 1.8), low=0.7, high=0.3)

    def test_garbled_vector_fails(self):
        print("startup: a vector that is not finite or not as long as time fails")
        time = np.linspace(0, 1e-6, 11)
        value = np.zeros(11)
        value[4] = np.nan
        with self.assertRaises(startup.StartupError):
            startup.edges(time, value, np.full(11, 1.8))
        with self.assertRaises(startup.StartupError):
            startup.edges(time, np.zeros(10), np.full(11, 1.8))


class Feedback(unittest.TestCase):
    def test_known_first_period(self):
        print("startup: first whole fb period, from its rising edge")
        time, waves = every_case()
        start, period = startup.first_period(time, waves["v(fb)"], waves["v(vdd)"], cases.END)
        self.assertAlmostEqual(start, cases.FB_START, delta=0.3e-9)
        self.assertAlmostEqual(period, cases.FB_PERIOD, delta=0.3e-9)

    def test_one_edge_fails(self):
        print("startup: fb with a single rising edge after the ramp fails")
        time, waves = every_case()
        since = cases.END + cases.FB_START + 40 * cases.FB_PERIOD - 1e-9
        self.assertLess(time[-1], since + 1.5 * cases.FB_PERIOD)
        with self.assertRaises(startup.StartupError):
            startup.first_period(time, waves["v(fb)"], waves["v(vdd)"], since)

    def test_still_fb_fails(self):
        print("startup: fb that never runs fails")
        time, waves = every_case()
        with self.assertRaises(startup.StartupError):
            startup.first_period(time, np.zeros_like(time), waves["v(vdd)"], cases.END)

    def test_count_end(self):
        print("startup: the 128th edge, recorded or carried on at the period")
        rises = 1e-6 + 30e-9 * np.arange(200)
        self.assertAlmostEqual(startup.count_end(rises, 128, 25e-9), 1e-6 + 127 * 30e-9)
        self.assertAlmostEqual(startup.count_end(rises[:100], 128, 25e-9), 1e-6 + 99 * 30e-9 + 28 * 25e-9)
        with self.assertRaises(startup.StartupError):
            startup.count_end([], 128, 25e-9)
        with self.assertRaises(startup.StartupError):
            startup.count_end(rises, 128, 0.0)

    def test_ring_cycles(self):
        print("startup: rising edges counted inside one period")
        time = np.linspace(0, 100e-9, 20001)
        supply = np.full_like(time, 1.8)
        ck = np.where((time % 1e-9) < 0.5e-9, 1.8, 0.0)
        self.assertEqual(startup.ring_cycles(time, ck, supply, 10.2e-9, 34.2e-9), 24)


class Reading(unittest.TestCase):
    def test_known_table(self):
        print("startup: the known bias table reads with every column")
        time, waves = bias_case()
        self.assertGreater(len(time), 800)
        self.assertAlmostEqual(float(waves["v(vdd)"][-1]), cases.VDD)

    def test_broken_tables_fail(self):
        for name in ("garbled", "short", "backwards", "nocolumn", "absent"):
            print(f"startup: the {name} table fails")
            with self.assertRaises(startup.StartupError):
                bias_case(name)

    def test_printed_values(self):
        print("startup: printed operating point values")
        found = startup.read_printed(CASES / "final" / "known.log", ["i(viref)", "i(vifloor)", "v(vctrl)"])
        self.assertEqual(found, {"i(viref)": 1.27999e-05, "i(vifloor)": 1.26206e-05, "v(vctrl)": 0.8985})

    def test_printed_values_broken(self):
        print("startup: a value printed twice, garbled or missing fails")
        for name, wanted in (("twice", ["i(viref)"]), ("garbled", ["i(vifloor)"]),
                             ("known", ["i(vcopy)"]), ("absent", ["i(viref)"])):
            with self.assertRaises(startup.StartupError):
                startup.read_printed(CASES / "final" / f"{name}.log", wanted)


class Failures(unittest.TestCase):
    def test_failure_messages(self):
        print("startup: the runner's check catches ngspice's failure messages and not its notes and warnings")
        for line in ("doAnalyses: TRAN:  Timestep too small; time = 1.23e-07, timestep = 1.25e-22: trouble with node",
                     "Error: no such vector i(vifloor)",
                     "Warning: singular matrix:  check node xbias.pb",
                     "ngspice.c: run simulation(s) aborted"):
            self.assertIsNotNone(startup.spice.failure(0, line, CASES), line)
        for line in ("Note: Simulation executed from .control section", "Warning: Model issue on line 110 :",
                     "Doing analysis at TEMP = 125.000000 and TNOM = 27.000000"):
            self.assertIsNone(startup.spice.failure(0, line, CASES), line)


class Decks(unittest.TestCase):
    def test_top_without_detector(self):
        print("startup: the top's cards without its detector")
        found = startup.top_without_detector((ROOT / "ip" / "txpll.spice").read_text())
        names = [card.split()[0].lower() for card in found]
        self.assertNotIn("xpfd", names)
        for name in ("xcp", "xcpbias", "xlpf", "xvco", "xdiv2", "xdivn", "xbias", "xbuf", "cw_vctrl"):
            self.assertIn(name, names)

    def test_two_detectors_fail(self):
        print("startup: a top with two detectors fails")
        text = ".subckt txpll a b\nxpfd a b pfd\nxpfd2 a b pfd\n.ends txpll\n"
        with self.assertRaises(startup.StartupError):
            startup.top_without_detector(text)

    def test_floor_copy(self):
        print("startup: the ring's floor input, its copy's drain moved to fcopy")
        found = startup.floor_copy((ROOT / "ip" / "vco.spice").read_text())
        self.assertEqual([card.split()[0].lower() for card in found], ["xmfd", "xrfl", "xcfl", "xmbf"])
        self.assertEqual(found[3].split()[1:3], ["fcopy", "floorgate"])

    def test_missing_floor_fails(self):
        print("startup: a ring without its floor copy fails")
        text = ".subckt vco ifloor vss\nxmfd ifloor ifloor vss vss nfet\n.ends vco\n"
        with self.assertRaises(startup.StartupError):
            startup.floor_copy(text)

    def test_held_ratio_and_band(self):
        print("startup: band 1000 and ratio 100 held on the right bits")
        lines = startup.held_outputs()
        self.assertIn("vb3 b3 vdd 0", lines)
        self.assertIn("vb0 b0 vss 0", lines)
        self.assertIn("vr2 r2 vdd 0", lines)
        self.assertIn("vr0 r0 vss 0", lines)
        self.assertIn("vpreset preset vdd 0", lines)
        self.assertIn("vpump_en pump_en vss 0", lines)


if __name__ == "__main__":
    unittest.main()
