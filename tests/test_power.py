"""Tests of the power bench"""

import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "power"
BLOCKS = ["pfd", "cpump", "cpbias", "lpf", "vco", "div2", "divn", "cgmbias", "outbuf"]
sys.path.insert(0, str(ROOT / "bench"))
import power  # noqa: E402

VDD = 1.8
SHARES = ["pfd", "vco"]


def square(time, frequency, vdd=VDD, edge=20e-12):
    """Clock of the given frequency with linear edges, rising through vdd/2 at whole periods."""
    period = 1 / frequency
    phase = np.mod(time + edge / 2, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    return vdd * (rise - fall)


def write_table(path, time, columns):
    """A wrdata table with vector names and a single scale."""
    names = ["time", *columns]
    rows = np.column_stack([time, *columns.values()])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


class WindowPower(unittest.TestCase):
    def setUp(self):
        self.time = np.linspace(0, 100e-9, 10001)

    def test_constant_current(self):
        print("power: 1 mA drawn from 1.8 V is 1.8 mW")
        current = np.full_like(self.time, -1e-3)
        self.assertAlmostEqual(power.window_power(self.time, current, VDD, 10e-9, 90e-9), 1.8e-3, places=12)

    def test_step_in_the_window(self):
        print("power: 2 mA then 6 mA gives 7.2 mW across the step and 3.6 mW before it")
        current = np.where(self.time < 50e-9, -2e-3, -6e-3)
        self.assertAlmostEqual(power.window_power(self.time, current, VDD, 30e-9, 70e-9), 7.2e-3, delta=1e-6)
        self.assertAlmostEqual(power.window_power(self.time, current, VDD, 10e-9, 50e-9), 3.6e-3, delta=1e-6)
        self.assertAlmostEqual(power.window_power(self.time, current, VDD, 55e-9, 95e-9), 10.8e-3, delta=1e-9)

    def test_current_into_the_source(self):
        print("power: a current into the source's positive terminal counts as negative power")
        current = np.full_like(self.time, 1e-3)
        self.assertAlmostEqual(power.window_power(self.time, current, VDD, 10e-9, 90e-9), -1.8e-3, places=12)

    def test_printed_milliwatts(self):
        print("power: 5.27 mW prints as 5.2700, and a picowatt drawn backwards as 0.0000")
        self.assertEqual(power.milliwatts(5.27e-3), "5.2700")
        self.assertEqual(power.milliwatts(-1e-12), "0.0000")
        self.assertEqual(power.milliwatts(-2e-3), "-2.0000")

    def test_window_outside_the_record(self):
        print("power: a window past the end of the record must fail")
        current = np.full_like(self.time, -1e-3)
        with self.assertRaises(power.PowerError):
            power.window_power(self.time, current, VDD, 50e-9, 120e-9)


class OutputFrequency(unittest.TestCase):
    def test_known_clock(self):
        print("power: a 1.2 GHz clock reads 1.2 GHz, a 0.6 GHz clock 0.6 GHz")
        time = np.arange(0, 50e-9, 2e-12)
        for frequency in (1.2e9, 0.6e9):
            found = power.output_frequency(time, square(time, frequency), VDD / 2, 5e-9, 45e-9)
            self.assertAlmostEqual(found / frequency, 1.0, places=6)

    def test_check(self):
        print("power: 1.195 and 1.21 GHz pass, 1.18, 1.22, 0.6 and 2.4 GHz fail")
        for good in (1.2e9, 1.195e9, 1.21e9):
            power.check_frequency(good)
        for bad in (1.18e9, 1.22e9, 0.6e9, 2.4e9, float("nan")):
            with self.assertRaises(power.PowerError):
                power.check_frequency(bad)

    def test_start(self):
        print("power: a start 40 ps off passes, 0.2 ns or 20 ns off fails either way")
        for good in (40e-12, -40e-12, 0.0):
            power.check_start(good)
        for bad in (0.2e-9, -0.2e-9, 20e-9, float("nan")):
            with self.assertRaises(power.PowerError):
                power.check_start(bad)

    def test_too_few_edges(self):
        print("power: a stopped output must fail")
        time = np.arange(0, 50e-9, 2e-12)
        with self.assertRaises(power.PowerError):
            power.output_frequency(time, np.zeros_like(time), VDD / 2, 5e-9, 45e-9)


class Measure(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "power.dat"
        self.time = np.arange(0, 40e-9 + 1e-13, 5e-12)
        self.columns = {"i(vsup_pfd)": np.full_like(self.time, -0.1e-3),
                        "i(vsup_vco)": np.where(self.time < 20e-9, -2e-3, -4e-3),
                        "v(outp)": square(self.time, 1.2e9)}

    def tearDown(self):
        self.folder.cleanup()

    def test_known_shares(self):
        print("power: shares of 0.18 and 5.4 mW add up to a total of 5.58 mW, each under its own name")
        write_table(self.path, self.time, self.columns)
        shares, total, fout = power.measure(self.path, SHARES, VDD, 10e-9, 30e-9)
        self.assertAlmostEqual(shares["pfd"], 0.18e-3, delta=1e-9)
        self.assertAlmostEqual(shares["vco"], 5.4e-3, delta=1e-6)
        self.assertAlmostEqual(total, shares["pfd"] + shares["vco"], places=15)
        self.assertAlmostEqual(total, 5.58e-3, delta=1e-6)
        self.assertAlmostEqual(fout / 1.2e9, 1.0, places=5)

    def test_swapped_order(self):
        print("power: the same table read with the shares listed in the other order")
        write_table(self.path, self.time, self.columns)
        shares, total, _ = power.measure(self.path, list(reversed(SHARES)), VDD, 10e-9, 30e-9)
        self.assertAlmostEqual(shares["pfd"], 0.18e-3, delta=1e-9)
        self.assertAlmostEqual(shares["vco"], 5.4e-3, delta=1e-6)
        self.assertAlmostEqual(total, 5.58e-3, delta=1e-6)

    def test_reversed_supply_fails(self):
        print("power: supplies that take power in all must fail")
        self.columns = {name: -value if name.startswith("i(") else value for name, value in self.columns.items()}
        write_table(self.path, self.time, self.columns)
        with self.assertRaises(power.PowerError):
            power.measure(self.path, SHARES, VDD, 10e-9, 30e-9)

    def test_missing_column_fails(self):
        print("power: a share with no current in the table must fail")
        write_table(self.path, self.time, self.columns)
        with self.assertRaises(power.PowerError):
            power.measure(self.path, SHARES + ["outbuf"], VDD, 10e-9, 30e-9)

    def test_small_table(self):
        print("power: a hand-written table gives 0.18 and 3.6 mW and 0.5 GHz")
        shares, total, fout = power.measure(CASES / "small.dat", SHARES, VDD, 1e-9, 7e-9)
        self.assertAlmostEqual(shares["pfd"], 0.18e-3, places=12)
        self.assertAlmostEqual(shares["vco"], 3.6e-3, places=12)
        self.assertAlmostEqual(total, 3.78e-3, places=12)
        self.assertAlmostEqual(fout, 0.5e9, delta=1)

    def test_bad_files_fail(self):
        print("power: a missing, garbled or cut table must fail")
        for path in (Path(self.folder.name) / "none.dat", CASES / "garbled.dat", CASES / "cut_row.dat"):
            with self.assertRaises(power.PowerError, msg=path.name):
                power.measure(path, SHARES, VDD, 1e-9, 7e-9)


class PowerTop(unittest.TestCase):
    def project(self):
        top = (ROOT / "ip" / "txpll.spice").read_text()
        cells = "".join((ROOT / "ip" / f"{block}.spice").read_text() for block in BLOCKS)
        return top, cells

    def test_project_top(self):
        print("power top: same instances, blocks and signal nets as ip/txpll.spice, one supply a block")
        top, cells = self.project()
        text, shares = power.power_top(top, cells)
        ports, body = power.subckt(top, "txpll")
        new_ports, new_body = power.subckt(text, "txpll_power")
        self.assertEqual(new_ports, ports + [f"vdd_{share}" for share in shares])
        self.assertEqual(sorted(shares), sorted(BLOCKS))
        self.assertNotIn("ties", shares)

        # same instances and blocks, and the same signal nets on every pin
        old, new = power.instances(body), power.instances(new_body)
        self.assertEqual([(name, cell) for name, _, cell in old], [(name, cell) for name, _, cell in new])
        pins = power.supply_pins(cells)
        for (name, nets, cell), (_, new_nets, _), share in zip(old, new, shares):
            index = pins[cell]
            self.assertEqual(nets[index], "vdd")
            self.assertEqual(new_nets[index], f"vdd_{share}")
            self.assertEqual(nets[:index] + nets[index + 1:], new_nets[:index] + new_nets[index + 1:])

        # every other card unchanged, and vdd used nowhere else
        self.assertEqual([card for card in body if not card.startswith("x")],
                         [card for card in new_body if not card.startswith("x")])
        nets = {word for card in new_body for word in card.split()[1:]}
        self.assertNotIn("vdd", nets)
        self.assertEqual({net for net in nets if net.startswith("vdd_")}, {f"vdd_{share}" for share in shares})

    def test_block_used_twice(self):
        print("power top: a block used twice is shared out by instance, and a tie to vdd stays on vdd")
        text, shares = power.power_top((CASES / "top_twice.spice").read_text(), (CASES / "cells.spice").read_text())
        self.assertEqual(shares, ["bufa", "bufb", "vco", "ties"])
        _, body = power.subckt(text, "txpll_power")
        self.assertIn("xbufa ck en vdd outp outn vdd_bufa vss outbuf", body)
        self.assertIn("xbufb ck en vdd outn outp vdd_bufb vss outbuf", body)
        self.assertIn("xvco vctrl ifloor vss vss vss vss ck vdd_vco vss vco", body)

        # a comment that names vdd is no tie
        text, shares = power.power_top((CASES / "top_comment.spice").read_text(), (CASES / "cells.spice").read_text())
        self.assertEqual(shares, ["outbuf", "vco"])

    def test_bad_tops_fail(self):
        print("power top: a second supply, an unknown block, a missing .ends or no top must fail")
        cells = (CASES / "cells.spice").read_text()
        for name in ("top_wrong_supply.spice", "top_unknown_block.spice", "top_no_ends.spice", "cells.spice"):
            with self.assertRaises(power.PowerError, msg=name):
                power.power_top((CASES / name).read_text(), cells)
        top, _ = self.project()
        with self.assertRaises(power.PowerError):
            power.power_top(top + top, cells)


if __name__ == "__main__":
    unittest.main()
