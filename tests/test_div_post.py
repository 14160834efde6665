"""Tests of the div bench's measurement script."""

import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "bench", "div_post.py")
CASES = os.path.join(ROOT, "tests", "cases", "div")


def case(name):
    return os.path.join(CASES, name)


def load(name):
    with open(case(name)) as handle:
        header = handle.readline().split()
        rows = np.loadtxt(handle, ndmin=2)
    return header, rows


def save(folder, name, header, rows):
    path = os.path.join(folder, name)
    np.savetxt(path, rows, header=" ".join(header), comments="", fmt="%.7g")
    return path


def run(table, codes="4", environment=None):
    """Exit code and printed figures of one run of the script."""
    command = [sys.executable, SCRIPT]
    if table:
        command += ["--table", table]
    command += ["--codes", codes]
    print("running div_post on %s" % os.path.basename(table or "-"), file=sys.stderr)
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT, env=environment)
    figures = {}
    for line in result.stdout.splitlines():
        if "=" in line:
            name, value = line.split("=")
            figures[name.strip()] = float(value)
    return result.returncode, figures


class KnownAnswer(unittest.TestCase):

    def test_even_ratio(self):
        code, figures = run(case("good_r4.txt"))
        self.assertEqual(code, 0)
        self.assertEqual(set(figures), {"ratio_errors", "checked_periods", "hold_errors", "top_freq_ghz",
                                        "div_delay_ps", "strobe_skew_ps"})
        self.assertEqual(figures["ratio_errors"], 0)
        self.assertEqual(figures["checked_periods"], 2)
        self.assertEqual(figures["hold_errors"], 0)
        self.assertAlmostEqual(figures["top_freq_ghz"], 1.25, places=3)
        # 150 ps in div2 and 350 ps in divn
        self.assertAlmostEqual(figures["div_delay_ps"], 500.0, delta=0.5)
        # early 12 ps and late 4 ps from one ck2 cycle
        self.assertAlmostEqual(figures["strobe_skew_ps"], 12.0, delta=0.5)

    def test_odd_ratio(self):
        code, figures = run(case("good_r3.txt"), codes="3")
        self.assertEqual(code, 0)
        self.assertEqual(figures["ratio_errors"], 0)
        self.assertEqual(figures["checked_periods"], 2)

    def test_first_count_left_out_of_skew(self):
        # The first early strobe leads fb by 88 ps less than a ck2 cycle,
        # and the second by 12 ps more.
        code, figures = run(case("late_start_r4.txt"))
        self.assertEqual(code, 0)
        self.assertEqual(figures["ratio_errors"], 0)
        self.assertAlmostEqual(figures["strobe_skew_ps"], 12.0, delta=0.5)

    def test_every_code_is_required(self):
        code, figures = run(case("good_r4.txt"), codes="0,1,2,3,4")
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})


class WrongDivider(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def errors(self, name, header, rows, codes):
        path = save(self.folder.name, name, header, rows)
        code, figures = run(path, codes=codes)
        self.assertEqual(code, 0)
        return figures

    def test_counts_ten_where_eleven_is_asked(self):
        header, rows = load("good_r2.txt")
        rows[:, header.index("v(r0)")] = 1.8
        figures = self.errors("ten.txt", header, rows, "3")
        self.assertGreaterEqual(figures["ratio_errors"], 2)

    def test_counts_eleven_where_ten_is_asked(self):
        header, rows = load("good_r3.txt")
        rows[:, header.index("v(r0)")] = 0.0
        figures = self.errors("eleven.txt", header, rows, "2")
        self.assertGreaterEqual(figures["ratio_errors"], 2)

    def test_early_and_late_swapped(self):
        header, rows = load("good_r3.txt")
        early, late = header.index("v(early)"), header.index("v(late)")
        header[early], header[late] = header[late], header[early]
        figures = self.errors("swapped.txt", header, rows, "3")
        self.assertGreaterEqual(figures["ratio_errors"], 2)

    def test_high_time_one_cycle_long(self):
        header, rows = load("good_r3.txt")
        fb, late = header.index("v(fb)"), header.index("v(late)")
        rows[:, fb] = np.maximum(rows[:, fb], rows[:, late])
        figures = self.errors("duty.txt", header, rows, "3")
        self.assertGreaterEqual(figures["ratio_errors"], 2)

    def test_fb_stops(self):
        header, rows = load("good_r3.txt")
        time = rows[:, 0]
        fb = header.index("v(fb)")
        rows[time > 30e-9, fb] = 0.0
        figures = self.errors("stopped.txt", header, rows, "3")
        self.assertEqual(figures["ratio_errors"], 1)
        self.assertEqual(figures["checked_periods"], 1)

    def test_ck2_toggles_while_disabled(self):
        header, rows = load("good_r3.txt")
        en, ck, ck2 = header.index("v(en)"), header.index("v(ck)"), header.index("v(ck2)")
        low = rows[:, en] < 0.9
        rows[low, ck2] = rows[low, ck]
        figures = self.errors("hold.txt", header, rows, "3")
        self.assertGreater(figures["hold_errors"], 0)


class WorstSkew(unittest.TestCase):
    """The good table is 12 ps off, the skewed ones 20 ps short on one strobe and 4 ps over on the other."""

    def skew(self, name):
        code, figures = run(case(name))
        self.assertEqual(code, 0)
        return figures["strobe_skew_ps"]

    def test_early_worse(self):
        self.assertAlmostEqual(self.skew("skew_early_r4.txt"), 20.0, delta=0.5)

    def test_late_worse(self):
        self.assertAlmostEqual(self.skew("skew_late_r4.txt"), 20.0, delta=0.5)


class BadInput(unittest.TestCase):

    def assertFails(self, table):
        code, figures = run(table)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

    def test_missing_file(self):
        self.assertFails(case("no_such_file.txt"))

    def test_garbled(self):
        self.assertFails(case("garbled.txt"))

    def test_missing_column(self):
        self.assertFails(case("missing_column.txt"))

    def test_time_backwards(self):
        header, rows = load("good_r4.txt")
        rows[[100, 101]] = rows[[101, 100]]
        with tempfile.TemporaryDirectory() as folder:
            self.assertFails(save(folder, "backwards.txt", header, rows))

    def test_repeated_time_is_kept_once(self):
        header, rows = load("good_r4.txt")
        rows = np.insert(rows, 100, rows[100], axis=0)
        with tempfile.TemporaryDirectory() as folder:
            code, figures = run(save(folder, "repeated.txt", header, rows))
        self.assertEqual(code, 0)
        self.assertEqual(figures["ratio_errors"], 0)

    def test_empty_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "empty.txt")
            open(path, "w").close()
            self.assertFails(path)

    def test_default_folder_without_tables(self):
        with tempfile.TemporaryDirectory() as folder:
            environment = dict(os.environ, SIGNOFF_DIR=folder)
            code, figures = run(None, environment=environment)
            self.assertNotEqual(code, 0)
            self.assertEqual(figures, {})


if __name__ == "__main__":
    unittest.main()
