"""Tests of the wrdata reader."""

import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "wrdata")
sys.path.insert(0, os.path.join(ROOT, "bench"))

from benchlib import wrdata  # noqa: E402

VECTORS = ["v(a)", "i(vsup)"]


def case(name):
    return os.path.join(CASES, name)


class KnownTables(unittest.TestCase):
    def check_known(self, name):
        print(f"wrdata: known table {name}", file=sys.stderr)
        table = wrdata.read(case(name), VECTORS)
        self.assertEqual(list(table), ["time", "v(a)", "i(vsup)"])
        self.assertEqual(list(table["time"]), [0.0, 1e-10, 2e-10, 3e-10])
        self.assertEqual(list(table["v(a)"]), [0.0, 0.9, 1.8, 1.8])
        self.assertEqual(list(table["i(vsup)"]), [-1e-3, -2e-3, -3e-3, -4e-3])

    def test_names_single_scale(self):
        self.check_known("names_single.txt")

    def test_names_paired_scale(self):
        self.check_known("names_paired.txt")

    def test_plain_single_scale(self):
        self.check_known("plain_single.txt")

    def test_plain_paired_scale(self):
        self.check_known("plain_paired.txt")

    def test_order_of_request(self):
        table = wrdata.read(case("names_single.txt"), ["i(vsup)", "V(A)"])
        self.assertEqual(table["i(vsup)"][1], -2e-3)
        self.assertEqual(table["V(A)"][1], 0.9)

    def test_subset_from_header(self):
        table = wrdata.read(case("names_paired.txt"), ["i(vsup)"])
        self.assertEqual(list(table), ["time", "i(vsup)"])
        self.assertEqual(table["i(vsup)"][3], -4e-3)

    def test_repeated_time_keeps_last(self):
        table = wrdata.read(case("repeated.txt"), VECTORS)
        self.assertEqual(list(table["time"]), [0.0, 1e-10, 2e-10, 3e-10])
        self.assertEqual(table["v(a)"][1], 0.95)
        self.assertEqual(table["i(vsup)"][1], -2.5e-3)

    def test_falling_sweep_is_kept(self):
        table = wrdata.read(case("sweep_falling.txt"), ["i(vhold)"], scale="v-sweep")
        self.assertEqual(list(table["v-sweep"]), [1.4, 0.9, 0.4])
        self.assertEqual(list(table["i(vhold)"]), [2e-9, 1e-9, -1e-9])


class BadTables(unittest.TestCase):
    def refused(self, name, vectors=VECTORS, pattern=None, **options):
        print(f"wrdata: refused table {name}", file=sys.stderr)
        with self.assertRaises(wrdata.WrdataError) as caught:
            wrdata.read(case(name), vectors, **options)
        if pattern:
            self.assertRegex(str(caught.exception), pattern)

    def test_missing_file(self):
        self.refused("absent.txt", pattern="cannot read")

    def test_empty_file(self):
        self.refused("empty.txt", pattern="empty")

    def test_garbled_number(self):
        self.refused("garbled.txt", pattern="garbled")

    def test_not_finite(self):
        self.refused("not_finite.txt", pattern="not finite")

    def test_short(self):
        self.refused("short.txt", pattern="1 rows")

    def test_short_after_repeats(self):
        self.refused("repeated.txt", min_rows=5, pattern="distinct")

    def test_cut_row(self):
        self.refused("cut_row.txt", pattern="2 columns on data line 5")

    def test_time_backwards(self):
        self.refused("backwards.txt", pattern="backwards")

    def test_scales_disagree(self):
        self.refused("split_scale.txt", pattern="one scale")

    def test_missing_column(self):
        self.refused("names_single.txt", ["v(a)", "v(b)"], pattern="no column v\\(b\\)")

    def test_wrong_column_count(self):
        self.refused("plain_single.txt", ["v(a)"], pattern="3 columns")
        self.refused("plain_paired.txt", ["v(a)", "v(b)", "v(c)", "v(d)"], pattern="4 columns")

    def test_wrong_scale(self):
        self.refused("names_single.txt", scale="v-sweep", pattern="scale 'time'")

    def test_no_vector(self):
        self.refused("names_single.txt", [], pattern="no vector")


if __name__ == "__main__":
    unittest.main()
