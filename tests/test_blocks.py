# Block measurement tests

import importlib.util
import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import blocks  # noqa: E402
from benchlib.waves import crossings  # noqa: E402

CASES = ROOT / "tests" / "cases" / "blocks"

# Load the case writer under its own name, since other case folders hold a make_cases.py too
spec = importlib.util.spec_from_file_location("block_cases", CASES / "make_cases.py")
make_cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_cases)

LEVEL = 0.9
PFD_COLUMNS = ["v(up)", "v(dn)", "i(vhold)", "v(ref)", "v(fb)"]
DIV_COLUMNS = ["v(ck)", "v(ck2)", "v(fb)", "v(early)", "v(late)"]


def reader(case):
    return blocks.Blocks(folder=CASES / case, header="unused", netlist="unused", vdd=1.8)


def detector(case):
    plan, edges, *_ = blocks.detector_plan(make_cases.ERRORS, make_cases.CYCLE_VOLTS, 0.9, True)
    time, signals = reader(f"pfd/{case}").read("pfd.dat", PFD_COLUMNS)
    return blocks.detector_figures(time, *signals, LEVEL, edges, plan)


def divider(case, periods=2):
    time, signals = reader(f"div/{case}").read("div_4.dat", DIV_COLUMNS)
    return blocks.divider_figures(time, *signals, LEVEL, 0.0, periods)


def ring(case):
    time, (ck,) = reader(f"ring/{case}").read("ring.dat", ["v(ck)"])
    return blocks.ring_frequency(time, ck, LEVEL)


def pump(case, voltages=(0.4, 0.9, 1.4)):
    folder = reader(f"pump/{case}")
    curves = {name: folder.read(f"pump_{name}.dat", ["i(vhold)"], scale="v-sweep")
              for name in ("idle", "up", "dn", "preset")}
    return blocks.pump_figures(curves, voltages)


class Ring(unittest.TestCase):
    def test_settling_ring_extrapolated(self):
        print("blocks: ring settling after its operating point")
        self.assertAlmostEqual(ring("settling") / make_cases.RING_HZ, 1, delta=2e-5)

    def test_double_frequency(self):
        self.assertAlmostEqual(ring("double") / make_cases.RING_HZ, 2, delta=4e-4)

    def test_steady_ring_exact(self):
        self.assertAlmostEqual(ring("steady") / make_cases.RING_HZ, 1, delta=1e-9)

    def test_plain_groups_would_read_high(self):
        # the last group alone is still 0.07% fast, so the extrapolation matters
        time, (ck,) = reader("ring/settling").read("ring.dat", ["v(ck)"])
        edges = crossings(time, ck, LEVEL)
        edges = edges[edges >= blocks.RING_SETTLE]
        last = 2 / (edges[6] - edges[4])
        self.assertGreater(last / make_cases.RING_HZ, 1.0005)

    def test_stopped_ring_fails(self):
        time, (ck,) = reader("ring/settling").read("ring.dat", ["v(ck)"])
        held = np.where(time > 8e-9, ck[np.searchsorted(time, 8e-9)], ck)
        with self.assertRaises(blocks.MeasureError):
            blocks.ring_frequency(time, held, LEVEL)

    def test_band_order(self):
        blocks.check_bands({7: [1.0e9, 1.3e9], 8: [0.9e9, 1.2e9]}, [0.4, 1.4])
        for table in ({7: [1.0e9, 1.3e9], 8: [1.1e9, 1.2e9]}, {7: [1.0e9, 1.3e9], 8: [0.9e9, 1.35e9]},
                      {7: [1.3e9, 1.0e9]}):
            with self.subTest(table=table), self.assertRaises(blocks.MeasureError):
                blocks.check_bands(table, [0.4, 1.4])

    def test_short_run_fails(self):
        with self.assertRaises(blocks.MeasureError):
            ring("short")

    def test_garbled_fails(self):
        with self.assertRaises(blocks.MeasureError):
            ring("garbled")

    def test_missing_file_fails(self):
        with self.assertRaises(blocks.MeasureError):
            reader("ring/none").read("ring.dat", ["v(ck)"])


class DeadZone(unittest.TestCase):
    def test_none(self):
        self.assertEqual(blocks.dead_zone([-10e-12, 0, 10e-12], [-11e-12, 0, 12e-12]), 0.0)

    def test_known(self):
        self.assertAlmostEqual(blocks.dead_zone([-10e-12, 0, 10e-12], [-6e-12, 0, 6e-12]) * 1e12, 4.0)

    def test_one_side_fails(self):
        with self.assertRaises(blocks.MeasureError):
            blocks.dead_zone([0, 10e-12, 50e-12], [0, 10e-12, 50e-12])


class Detector(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        print("blocks: detector known answer")
        cls.found = detector("known")

    def test_reset(self):
        self.assertAlmostEqual(self.found["reset"] * 1e12, make_cases.RESET * 1e12, places=6)

    def test_charge_against_phase(self):
        up, down, reset = make_cases.ICP_UP, make_cases.ICP_DN, make_cases.RESET
        expected = [up * (reset + max(0, e)) - down * (reset + max(0, -e)) for e in make_cases.ERRORS]
        self.assertEqual(len(self.found["charge"]), len(expected))
        for got, want in zip(self.found["charge"], expected):
            self.assertAlmostEqual(got * 1e15, want * 1e15, places=6)

    def test_phase_rises(self):
        self.assertTrue(np.all(np.diff(self.found["phase"]) > 0))
        self.assertAlmostEqual(self.found["phase"][-1] * 1e9, 1.0, places=6)

    def test_net_width_sign(self):
        # a lagging fb edge (positive error) must give a longer up pulse
        self.assertAlmostEqual(self.found["width"][-1] * 1e12, 1000, places=3)
        self.assertAlmostEqual(self.found["width"][0] * 1e12, -1000, places=3)
        self.assertEqual(self.found["dead_zone"], 0.0)

    def test_cycle_charge_in_voltage_order(self):
        self.assertEqual(self.found["cycle_volts"], [0.4, 1.4])
        self.assertAlmostEqual(self.found["cycle_charge"][0] * 1e15, 1.5, places=6)
        self.assertAlmostEqual(self.found["cycle_charge"][1] * 1e15, 3.5, places=6)

    def test_limited_pulse(self):
        self.assertAlmostEqual(self.found["limited_pulse"] * 1e9, 0.6, places=6)
        self.assertAlmostEqual(self.found["missing_charge"] * 1e15, -30.0, places=6)

    def test_broken_limit_reads_whole_pulse(self):
        found = detector("broken_limit")
        self.assertAlmostEqual(found["limited_pulse"] * 1e9, 20.25, places=6)
        self.assertAlmostEqual(found["missing_charge"] * 1e15, -997.5, places=6)

    def test_dead_zone(self):
        self.assertAlmostEqual(detector("dead_zone")["dead_zone"] * 1e12, 4.0, places=6)

    def test_swapped_outputs(self):
        found = detector("swapped")
        self.assertLess(found["width"][-1], 0)
        self.assertGreater(found["dead_zone"], 10e-12)

    def test_missing_column_fails(self):
        with self.assertRaises(blocks.MeasureError):
            detector("missing_column")

    def test_garbled_fails(self):
        with self.assertRaises(blocks.MeasureError):
            detector("garbled")

    def test_plan_needs_zero(self):
        with self.assertRaises(blocks.MeasureError):
            blocks.detector_plan([-10e-12, 10e-12])

    def test_plan_moves_vctrl_in_settling_cycles(self):
        plan, edges, ref_edges, fb_edges, limit_rise, hold = blocks.detector_plan([0.0], [0.4, 1.4])
        kinds = [kind for kind, _, _ in plan]
        self.assertEqual(len(ref_edges), len(edges) - 1)
        self.assertEqual(kinds.count("missing"), 1)
        for moment, _ in hold[1:]:
            cycle = int((moment - blocks.PFD_FIRST_EDGE + blocks.PFD_LEAD) // blocks.REF_PERIOD)
            self.assertEqual(plan[cycle][0], "settle")


class Divider(unittest.TestCase):
    def test_known(self):
        print("blocks: divider known answer")
        found = divider("known")
        self.assertEqual(found["cycles"], [24, 24])
        self.assertEqual(found["strobes"], 1)
        self.assertAlmostEqual(found["delay"] * 1e12, 500.0, places=3)

    def test_swapped_strobes(self):
        self.assertEqual(divider("swapped")["strobes"], 0)

    def test_short_count(self):
        self.assertEqual(divider("short")["cycles"], [24, 22])

    def test_too_few_periods_fails(self):
        with self.assertRaises(blocks.MeasureError):
            divider("known", periods=9)

    def test_garbled_fails(self):
        with self.assertRaises(blocks.MeasureError):
            divider("garbled")


class Filter(unittest.TestCase):
    def test_known(self):
        print("blocks: filter fit")
        frequency, (real, imaginary) = reader("lpf/known").read("lpf.dat", ["yre", "yim"], scale="frequency")
        resistance, c1, c2 = blocks.filter_fit(frequency, real + 1j * imaginary)
        self.assertAlmostEqual(resistance / 7000, 1, delta=1e-6)
        self.assertAlmostEqual(c1 / 45e-12, 1, delta=1e-6)
        self.assertAlmostEqual(c2 / 3e-12, 1, delta=1e-6)

    def test_double_c1(self):
        frequency = np.logspace(3, 10, 31)
        omega = 2 * math.pi * frequency
        admittance = 1j * omega * 3e-12 + 1 / (7000 + 1 / (1j * omega * 90e-12))
        self.assertAlmostEqual(blocks.filter_fit(frequency, admittance)[1] / 90e-12, 1, delta=1e-6)

    def test_not_a_filter_fails(self):
        frequency = np.logspace(3, 10, 31)
        with self.assertRaises(blocks.MeasureError):
            blocks.filter_fit(frequency, np.full(31, 1e-3 + 0j))

    def test_garbled_fails(self):
        with self.assertRaises(blocks.MeasureError):
            reader("lpf/garbled").read("lpf.dat", ["yre", "yim"], scale="frequency")


class Pump(unittest.TestCase):
    def test_known(self):
        print("blocks: pump sweeps")
        found = pump("known")
        np.testing.assert_allclose(found["up"] * 1e6, [62, 60, 58], atol=1e-9)
        np.testing.assert_allclose(found["dn"] * 1e6, [52.0, 55.0, 58.0], atol=1e-9)
        np.testing.assert_allclose(found["idle"] * 1e9, [-1, 0, 1], atol=1e-9)
        self.assertAlmostEqual(found["vmid"], 0.9, places=9)
        self.assertAlmostEqual(found["preset_r"], 5400, places=3)

    def test_dead_bias_fails(self):
        with self.assertRaises(blocks.MeasureError):
            pump("dead_bias")

    def test_missing_sweep_fails(self):
        with self.assertRaises(blocks.MeasureError):
            pump("missing_sweep")

    def test_voltage_outside_sweep_fails(self):
        with self.assertRaises(blocks.MeasureError):
            pump("known", voltages=(0.2, 0.9))

    def test_preset_sign(self):
        volts = np.linspace(0.4, 1.4, 101)
        with self.assertRaises(blocks.MeasureError):
            blocks.preset_fit(volts, (volts - 0.9) / 5400)
        vmid, resistance = blocks.preset_fit(volts, (0.95 - volts) / 2700)
        self.assertAlmostEqual(vmid, 0.95, places=9)
        self.assertAlmostEqual(resistance, 2700, places=3)


class Parameters(unittest.TestCase):
    def setUp(self):
        self.pump = {"up": [60e-6, 58e-6], "dn": [55e-6, 57e-6], "idle": [1e-12, -1e-12],
                     "vmid": 0.9, "preset_r": 5400.0}
        self.detector = {"cycle_volts": [0.4, 1.4], "cycle_charge": [1e-15, -2e-15], "phase": [-1e-11, 0, 1e-11],
                         "charge": [-1e-15, 0, 1e-15], "reset": 2.5e-10, "dead_zone": 0.0,
                         "limited_pulse": 6e-10, "missing_charge": -3e-14}

    def test_collects_groups(self):
        dividers = {0: {"cycles": [16, 16], "strobes": 1, "delay": 500e-12},
                    4: {"cycles": [24, 24], "strobes": 1, "delay": 520e-12}}
        params = blocks.parameters("tt", 1.8, 27.0, pump=self.pump, pump_voltages=[0.4, 1.4],
                                   detector=self.detector, dividers=dividers)
        self.assertAlmostEqual(params["div_delay_s"] * 1e12, 510)
        self.assertEqual(params["pump_cycle_charge_c"], [1e-15, -2e-15])
        self.assertEqual(params["div_cycles_r4"], [24, 24])
        self.assertNotIn("filter_r_ohm", params)

    def test_cycle_voltages_must_match(self):
        with self.assertRaises(blocks.MeasureError):
            blocks.parameters("tt", 1.8, 27.0, pump=self.pump, pump_voltages=[1.4, 0.4], detector=self.detector)


class Deck(unittest.TestCase):
    def test_failed_ngspice_fails(self):
        print("blocks: a deck that ngspice refuses")
        with tempfile.TemporaryDirectory() as folder:
            empty = Path(folder) / "empty.spice"
            empty.write_text("* nothing\n")
            bench = blocks.Blocks(folder=folder, header=empty, netlist=empty, vdd=1.8)
            with self.assertRaises(blocks.MeasureError):
                bench.run("broken", "xmissing a b nosuchcell", "op")


if __name__ == "__main__":
    unittest.main()


class LockedGain(unittest.TestCase):
    # Drawn-pump shape: twice Icp within 60 ps of the static phase, Icp beyond
    ICP = 60e-6

    def table(self, static, errors):
        errors = np.asarray(errors, dtype=float)
        inner = 2 * self.ICP * (errors - static)
        edge = 2 * self.ICP * 60e-12
        outer = np.sign(errors - static) * (edge + self.ICP * (np.abs(errors - static) - 60e-12))
        return errors, np.where(np.abs(errors - static) <= 60e-12, inner, outer)

    def test_known_slope_and_static_phase(self):
        print("blocks: detector gain about a static phase of +30 ps")
        errors, charge = self.table(30e-12, np.arange(-100, 101, 10) * 1e-12)
        static, slope = blocks.locked_gain(errors, charge)
        self.assertAlmostEqual(static * 1e12, 30, delta=0.01)
        self.assertAlmostEqual(slope / self.ICP, 2, delta=0.01)

    def test_negative_static_phase(self):
        errors, charge = self.table(-42e-12, np.arange(-120, 81, 15) * 1e-12)
        static, slope = blocks.locked_gain(errors, charge)
        self.assertAlmostEqual(static * 1e12, -42, delta=0.01)
        self.assertAlmostEqual(slope / self.ICP, 2, delta=0.01)

    def test_window_leaves_out_the_far_points(self):
        # the coarse grid's points at 200 ps and 1 ns would pull the slope toward Icp
        errors, charge = self.table(0.0, [-1e-9, -200e-12, -50e-12, -10e-12, 0.0, 10e-12, 50e-12,
                                          200e-12, 1e-9])
        static, slope = blocks.locked_gain(errors, charge)
        self.assertAlmostEqual(slope / self.ICP, 2, delta=0.01)

    def test_falling_charge_fails(self):
        errors, charge = self.table(30e-12, np.arange(-100, 101, 10) * 1e-12)
        with self.assertRaises(blocks.MeasureError):
            blocks.locked_gain(errors, -charge)

    def test_no_crossing_fails(self):
        errors, charge = self.table(300e-12, np.arange(-100, 101, 10) * 1e-12)
        with self.assertRaises(blocks.MeasureError):
            blocks.locked_gain(errors, charge)

    def test_two_crossings_fail(self):
        errors = np.arange(-100, 101, 20) * 1e-12
        charge = np.array([-3, 1, -2, 1, 2, 3, 4, 5, 6, 7, 8]) * 1e-15
        with self.assertRaises(blocks.MeasureError):
            blocks.locked_gain(errors, charge)

    def test_one_sided_window_fails(self):
        errors, charge = self.table(30e-12, [-200e-12, 0.0, 20e-12, 100e-12, 200e-12])
        with self.assertRaises(blocks.MeasureError):
            blocks.locked_gain(errors, charge)

    def test_garbled_fails(self):
        errors, charge = self.table(30e-12, np.arange(-100, 101, 10) * 1e-12)
        for bad in (np.where(errors == 0, np.nan, charge), charge[:-1]):
            with self.subTest(), self.assertRaises(blocks.MeasureError):
                blocks.locked_gain(errors, bad)
        with self.assertRaises(blocks.MeasureError):
            blocks.locked_gain(errors[::-1], charge[::-1])

    def test_gain_written_in_voltage_order(self):
        params = blocks.parameters("tt", 1.8, 27.0, gain={"vctrl": [0.95, 0.62], "slope": [1.2e-4, 1.1e-4],
                                                           "static": [3e-11, 2e-11]})
        self.assertEqual(params["pfd_gain_vctrl_v"], [0.62, 0.95])
        self.assertEqual(params["pfd_gain_slope_a"], [1.1e-4, 1.2e-4])
        self.assertEqual(params["pfd_gain_static_s"], [2e-11, 3e-11])

    def test_ring_without_lag_fails(self):
        with self.assertRaises(blocks.MeasureError):
            blocks.parameters("tt", 1.8, 27.0, ring={0: [1e9, 2e9]}, ring_voltages=[0.4, 1.4])


class PlannedPoints(unittest.TestCase):
    def test_zero_error_left_out(self):
        print("blocks: planned detector errors")
        planned = [-20e-12, 5e-12, 30e-12, 55e-12, 80e-12]
        phase = [-20.4e-12, 0.1e-12, 5.3e-12, 29.8e-12, 55.2e-12, 80.1e-12]
        charge = [-6e-15, -4e-15, -3e-15, 0.1e-15, 3e-15, 6e-15]
        found = blocks.planned_points(phase, charge, planned)
        self.assertEqual(found[0], [-20.4e-12, 5.3e-12, 29.8e-12, 55.2e-12, 80.1e-12])
        self.assertEqual(found[1][2], 0.1e-15)

    def test_missing_error_fails(self):
        with self.assertRaises(blocks.MeasureError):
            blocks.planned_points([-20e-12, 5e-12], [-1e-15, 1e-15], [-20e-12, 5e-12, 30e-12])

    def test_far_error_fails(self):
        with self.assertRaises(blocks.MeasureError):
            blocks.planned_points([-20e-12, 12e-12, 30e-12], [-1e-15, 0, 1e-15], [-20e-12, 5e-12, 30e-12])
