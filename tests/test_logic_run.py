"""Tests of the logic bench runner's parsing"""

import importlib.util
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Load the runner under its own name, since bench/logic is not a package
spec = importlib.util.spec_from_file_location("logic_run", ROOT / "bench" / "logic" / "run.py")
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)

CASES = ROOT / "tests" / "cases" / "logic"


def read(name):
    return (CASES / name).read_text()


class CaseLines(unittest.TestCase):
    def test_known_counts(self):
        verdicts, cases, failures = run.parse_cases(read("bench_good.txt"))
        self.assertEqual(cases, 3)
        self.assertEqual(failures, 1)
        self.assertFalse(verdicts["outage_20us_n24_phase0.10"])
        self.assertTrue(verdicts["cold_start_r0"])

    def test_fewer_lines_than_cases(self):
        with self.assertRaises(run.BenchError):
            run.parse_cases(read("bench_count_short.txt"))

    def test_failure_not_counted(self):
        with self.assertRaises(run.BenchError):
            run.parse_cases(read("bench_failures_hidden.txt"))

    def test_missing_failures(self):
        with self.assertRaises(run.BenchError):
            run.parse_cases(read("bench_no_failures.txt"))

    def test_case_twice(self):
        with self.assertRaises(run.BenchError):
            run.parse_cases(read("bench_twice.txt"))

    def test_garbled_total(self):
        with self.assertRaises(run.BenchError):
            run.parse_cases(read("bench_garbled.txt"))

    def test_empty(self):
        with self.assertRaises(run.BenchError):
            run.parse_cases("")


class ListedMisses(unittest.TestCase):
    VERDICTS = {"override_band15_n16": False, "cold_start_r0": False, "missing_edge": True}

    def test_listed_failure_left_out(self):
        misses = run.read_misses("# comment\noverride_band15_n16 band 15 is too slow here\n")
        self.assertEqual(run.count_failures(self.VERDICTS, misses), 1)

    def test_other_failure_left_out(self):
        misses = run.read_misses("cold_start_r0 a reason\n")
        self.assertEqual(run.count_failures(self.VERDICTS, misses), 1)

    def test_no_list(self):
        self.assertEqual(run.count_failures(self.VERDICTS, {}), 2)

    def test_listed_case_passes(self):
        with self.assertRaises(run.BenchError):
            run.count_failures(self.VERDICTS, {"missing_edge": "a reason"})

    def test_listed_case_not_run(self):
        with self.assertRaises(run.BenchError):
            run.count_failures(self.VERDICTS, {"no_such_case": "a reason"})

    def test_name_without_reason(self):
        with self.assertRaises(run.BenchError):
            run.read_misses("override_band15_n16\n")

    def test_garbled_name(self):
        with self.assertRaises(run.BenchError):
            run.read_misses("override/band15: a reason\n")

    def test_listed_twice(self):
        with self.assertRaises(run.BenchError):
            run.read_misses("cold_start_r0 one\ncold_start_r0 two\n")


class PowerUpCount(unittest.TestCase):
    def test_product_count_when_unset(self):
        self.assertEqual(run.power_up_count(None), 128)

    def test_known_counts(self):
        self.assertEqual(run.power_up_count("64"), 64)
        self.assertEqual(run.power_up_count("256\n"), 256)

    def test_garbled_count(self):
        for text in ("", "sixty", "6.4e1", "-64", "0x40"):
            with self.assertRaises(run.BenchError, msg=text):
                run.power_up_count(text)

    def test_count_out_of_range(self):
        for text in ("1", "4097"):
            with self.assertRaises(run.BenchError, msg=text):
                run.power_up_count(text)

    def test_folders(self):
        self.assertEqual(run.bench_folder(128), run.BUILD)
        self.assertEqual(run.bench_folder(64), run.BUILD / "powerup64")
        self.assertNotEqual(run.bench_folder(64), run.bench_folder(256))


class ResetLines(unittest.TestCase):
    def test_known_count(self):
        self.assertEqual(run.parse_reset(read("reset_good.txt")), 2)

    def test_missing_count(self):
        with self.assertRaises(run.BenchError):
            run.parse_reset(read("reset_missing.txt"))

    def test_no_samples(self):
        with self.assertRaises(run.BenchError):
            run.parse_reset(read("reset_no_samples.txt"))

    def test_garbled_count(self):
        with self.assertRaises(run.BenchError):
            run.parse_reset(read("reset_garbled.txt"))

    def test_count_twice(self):
        text = read("reset_good.txt")
        with self.assertRaises(run.BenchError):
            run.parse_reset(text + text)


if __name__ == "__main__":
    unittest.main()
