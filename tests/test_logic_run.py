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
