"""Tests of the flow report reader"""

import json
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
FIXTURES = ROOT / "tests" / "fixtures" / "flow"
CORNERS = ("slow", "fast")
sys.path.insert(0, str(ROOT / "flow"))
import reports  # noqa: E402

REPORTS = ["5_2_route.json", "5_2_route.log", "5_route_drc.rpt",
           "6_report.json", "6_corners.rpt", "6_finish.rpt"]
RATES = {"typical": 76.34, "fast": 110.77, "slow": 56.76}
GATED = ("typical", "fast")


class Case:
    """A copy of a report folder in which a test may edit or remove files."""

    def __init__(self, *overlays):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name)
        for source in (CASES / "good", *overlays):
            for file in source.iterdir():
                shutil.copy(file, self.path / file.name)

    def edit(self, name, old, new):
        text = (self.path / name).read_text()
        if old not in text:
            raise AssertionError(f"{old!r} is not in {name}")
        (self.path / name).write_text(text.replace(old, new, 1))

    def set_metric(self, name, key, value):
        data = json.loads((self.path / name).read_text())
        data[key] = value
        (self.path / name).write_text(json.dumps(data))

    def collect(self):
        return reports.collect(self.path, self.path, CORNERS)

    def search(self, rates=RATES):
        figures = self.collect()
        text = reports.read_text(self.path / "6_search.rpt")
        return reports.search_figures(text, rates, GATED, figures)

    def close(self):
        self.folder.cleanup()


class KnownReports(unittest.TestCase):
    def setUp(self):
        print(f"\n  {self.id().split('.')[-1]}", file=sys.stderr)
        self.case = Case()

    def tearDown(self):
        self.case.close()

    def test_figures(self):
        figures = self.case.collect()
        self.assertAlmostEqual(figures["setup_slack_ns"], 0.40, places=6)
        self.assertAlmostEqual(figures["hold_slack_ns"], 0.08, places=6)
        self.assertAlmostEqual(figures["setup_slack_slow_ns"], 0.40, places=6)
        self.assertAlmostEqual(figures["setup_slack_fast_ns"], 0.60, places=6)
        self.assertAlmostEqual(figures["hold_slack_slow_ns"], 0.30, places=6)
        self.assertAlmostEqual(figures["hold_slack_fast_ns"], 0.08, places=6)
        self.assertEqual(figures["cell_count"], 1108)
        self.assertAlmostEqual(figures["area_um2"], 10042.1, places=3)

    def test_power_in_milliwatts(self):
        figures = self.case.collect()
        self.assertAlmostEqual(figures["power_slow_mw"], 0.939, places=6)
        self.assertAlmostEqual(figures["power_fast_mw"], 1.36, places=6)
        self.assertAlmostEqual(figures["power_mw"], 1.36, places=6)

    def test_violations_add_drc_and_antenna(self):
        figures = self.case.collect()
        self.assertEqual(figures["drc_violations"], 2)
        self.assertEqual(figures["antenna_violations"], 1)
        self.assertEqual(figures["route_violations"], 3)

    def test_clean_route(self):
        (self.case.path / "5_route_drc.rpt").write_text("")
        self.case.set_metric("5_2_route.json", "detailedroute__route__drc_errors", 0)
        self.case.edit("5_2_route.log", "Found 1 net violations", "Found 0 net violations")
        self.case.set_metric("5_2_route.json", "detailedroute__antenna__violating__nets", 0)
        self.assertEqual(self.case.collect()["route_violations"], 0)


class WorstOfCorners(unittest.TestCase):
    def setUp(self):
        print(f"\n  {self.id().split('.')[-1]}", file=sys.stderr)

    def test_slow_listed_first(self):
        slacks = reports.corner_slacks((CASES / "good" / "6_corners.rpt").read_text(), CORNERS)
        self.assertLess(slacks["slow"]["setup"], slacks["fast"]["setup"])
        self.assertGreater(slacks["slow"]["hold"], slacks["fast"]["hold"])

    def test_fast_listed_first_with_violations(self):
        case = Case(CASES / "fast_first")
        try:
            figures = case.collect()
        finally:
            case.close()
        self.assertAlmostEqual(figures["setup_slack_ns"], -0.35, places=6)
        self.assertAlmostEqual(figures["setup_slack_fast_ns"], -0.35, places=6)
        self.assertAlmostEqual(figures["setup_slack_slow_ns"], 1.00, places=6)
        self.assertAlmostEqual(figures["hold_slack_ns"], -0.05, places=6)
        self.assertAlmostEqual(figures["hold_slack_slow_ns"], -0.05, places=6)

    def test_power_takes_the_larger_in_both_orders(self):
        text = (CASES / "good" / "6_finish.rpt").read_text()
        swapped = (text.replace("Corner: slow", "Corner: other")
                       .replace("Corner: fast", "Corner: slow")
                       .replace("Corner: other", "Corner: fast"))
        self.assertGreater(reports.corner_power(text, CORNERS)["fast"],
                           reports.corner_power(text, CORNERS)["slow"])
        self.assertGreater(reports.corner_power(swapped, CORNERS)["slow"],
                           reports.corner_power(swapped, CORNERS)["fast"])


class BadReports(unittest.TestCase):
    def setUp(self):
        print(f"\n  {self.id().split('.')[-1]}", file=sys.stderr)
        self.case = Case()

    def tearDown(self):
        self.case.close()

    def assertFails(self):
        with self.assertRaises(reports.ReportError):
            self.case.collect()

    def test_each_missing_report(self):
        for name in REPORTS:
            with self.subTest(name=name):
                case = Case()
                try:
                    (case.path / name).unlink()
                    with self.assertRaises(reports.ReportError):
                        case.collect()
                finally:
                    case.close()

    def test_missing_corner_section(self):
        text = (self.case.path / "6_corners.rpt").read_text()
        (self.case.path / "6_corners.rpt").write_text(text.split("Corner: fast hold")[0])
        self.assertFails()

    def test_section_without_paths(self):
        text = (self.case.path / "6_corners.rpt").read_text()
        head, _ = text.split("Corner: fast hold")
        (self.case.path / "6_corners.rpt").write_text(head + "Corner: fast hold\nNo paths found.\n")
        self.assertFails()

    def test_path_of_the_wrong_corner(self):
        self.case.edit("6_corners.rpt", "Path Type: max\nCorner: slow", "Path Type: max\nCorner: fast")
        self.assertFails()

    def test_hold_path_under_setup(self):
        self.case.edit("6_corners.rpt", "Path Type: max\nCorner: slow", "Path Type: min\nCorner: slow")
        self.assertFails()

    def test_garbled_slack(self):
        self.case.edit("6_corners.rpt", "0.40   slack (MET)", "0.4O   slack (MET)")
        self.assertFails()

    def test_nan_slack(self):
        self.case.edit("6_corners.rpt", "0.40   slack (MET)", "nan   slack (MET)")
        self.assertFails()

    def test_flow_worst_disagrees(self):
        self.case.set_metric("6_report.json", "finish__timing__setup__ws", 0.2)
        self.assertFails()

    def test_missing_power_corner(self):
        text = (self.case.path / "6_finish.rpt").read_text()
        head, tail = text.split("Corner: fast\nGroup")
        (self.case.path / "6_finish.rpt").write_text(head + tail.split("\n\n", 1)[1])
        self.assertFails()

    def test_garbled_power(self):
        self.case.edit("6_finish.rpt", "9.39e-04 100.0%", "9.39e-O4 100.0%")
        self.assertFails()

    def test_missing_metric(self):
        data = json.loads((self.case.path / "6_report.json").read_text())
        del data["finish__design__instance__area__stdcell"]
        (self.case.path / "6_report.json").write_text(json.dumps(data))
        self.assertFails()

    def test_garbled_metric(self):
        self.case.set_metric("6_report.json", "finish__design__instance__count__stdcell", "n/a")
        self.assertFails()

    def test_truncated_metrics(self):
        text = (self.case.path / "5_2_route.json").read_text()
        (self.case.path / "5_2_route.json").write_text(text[: len(text) // 2])
        self.assertFails()

    def test_drc_report_disagrees(self):
        self.case.set_metric("5_2_route.json", "detailedroute__route__drc_errors", 1)
        self.assertFails()

    def test_no_antenna_check(self):
        (self.case.path / "5_2_route.log").write_text("[INFO DRT-0198] Complete detail routing.\n")
        self.assertFails()

    def test_antenna_log_disagrees(self):
        self.case.set_metric("5_2_route.json", "detailedroute__antenna__violating__nets", 3)
        self.assertFails()


class SearchRate(unittest.TestCase):
    def setUp(self):
        print(f"\n  {self.id().split('.')[-1]}", file=sys.stderr)
        self.case = Case()

    def tearDown(self):
        self.case.close()

    def test_figures(self):
        figures = self.case.search()
        self.assertAlmostEqual(figures["search_setup_slack_ns"], 0.58, places=6)
        self.assertAlmostEqual(figures["search_hold_slack_ns"], 0.11, places=6)
        self.assertAlmostEqual(figures["search_setup_slack_typical_ns"], 0.58, places=6)
        self.assertAlmostEqual(figures["search_setup_slack_fast_ns"], 0.62, places=6)
        self.assertAlmostEqual(figures["search_hold_slack_typical_ns"], 0.13, places=6)
        self.assertAlmostEqual(figures["search_hold_slack_fast_ns"], 0.11, places=6)
        self.assertAlmostEqual(figures["search_fb_fast_mhz"], 110.77, places=6)

    def test_slow_view_is_reported_but_not_gated(self):
        figures = self.case.search()
        self.assertAlmostEqual(figures["search_setup_slack_slow_ns"], -0.46, places=6)
        self.assertAlmostEqual(figures["search_hold_slack_slow_ns"], 0.16, places=6)
        self.assertGreater(figures["search_setup_slack_ns"], 0)

    def test_fast_listed_first_with_a_violation(self):
        case = Case(CASES / "search_fast_first")
        try:
            figures = case.search()
        finally:
            case.close()
        self.assertAlmostEqual(figures["search_setup_slack_ns"], -0.25, places=6)
        self.assertAlmostEqual(figures["search_setup_slack_typical_ns"], 0.7, places=6)
        self.assertAlmostEqual(figures["search_hold_slack_ns"], 0.06, places=6)
        self.assertAlmostEqual(figures["search_hold_slack_fast_ns"], 0.09, places=6)

    def assertFails(self, rates=RATES):
        with self.assertRaises(reports.ReportError):
            self.case.search(rates)

    def test_missing_report(self):
        (self.case.path / "6_search.rpt").unlink()
        self.assertFails()

    def test_missing_view(self):
        text = (self.case.path / "6_search.rpt").read_text()
        head, tail = text.split("View: fast")
        (self.case.path / "6_search.rpt").write_text(head + "View: slow" + tail.split("View: slow")[1])
        self.assertFails()

    def test_missing_reference(self):
        text = (self.case.path / "6_search.rpt").read_text()
        (self.case.path / "6_search.rpt").write_text("View: typical" + text.split("View: typical")[1])
        self.assertFails()

    def test_unexpected_view(self):
        self.assertFails({"typical": 76.34, "fast": 110.77})

    def test_view_at_another_rate(self):
        self.assertFails({"typical": 76.34, "fast": 100.7, "slow": 56.76})

    def test_reference_at_a_search_rate(self):
        self.case.edit("6_search.rpt", "View: lock_slow lock", "View: lock_slow 56.760 MHz")
        self.assertFails()

    def test_reference_disagrees_with_the_flow(self):
        self.case.edit("6_search.rpt", "0.4000   slack (MET)", "0.4100   slack (MET)")
        self.case.edit("6_search.rpt", "Worst: lock_slow setup 0.4000", "Worst: lock_slow setup 0.4100")
        self.assertFails()

    def test_missing_hold_section(self):
        text = (self.case.path / "6_search.rpt").read_text()
        head, tail = text.split("Check: fast hold")
        (self.case.path / "6_search.rpt").write_text(head + "View: slow" + tail.split("View: slow")[1])
        self.assertFails()

    def test_section_without_paths(self):
        text = (self.case.path / "6_search.rpt").read_text()
        head, tail = text.split("Check: fast hold")
        (self.case.path / "6_search.rpt").write_text(
            head + "Check: fast hold\nNo paths found.\nWorst: fast hold 1e+30\nView: slow"
            + tail.split("View: slow")[1])
        self.assertFails()

    def test_missing_worst_line(self):
        self.case.edit("6_search.rpt", "Worst: typical setup 0.5800\n", "")
        self.assertFails()

    def test_worst_line_disagrees(self):
        self.case.edit("6_search.rpt", "Worst: fast hold 0.1100", "Worst: fast hold 0.1000")
        self.assertFails()

    def test_worst_line_of_another_check(self):
        self.case.edit("6_search.rpt", "Worst: fast hold 0.1100", "Worst: fast setup 0.1100")
        self.assertFails()

    def test_garbled_slack(self):
        self.case.edit("6_search.rpt", "0.5800   slack (MET)", "0.58OO   slack (MET)")
        self.assertFails()

    def test_nan_slack(self):
        self.case.edit("6_search.rpt", "0.1100   slack (MET)", "nan   slack (MET)")
        self.assertFails()

    def test_garbled_rate(self):
        self.case.edit("6_search.rpt", "View: fast 110.770 MHz", "View: fast 11O.770 MHz")
        self.assertFails()

    def test_hold_path_under_setup(self):
        text = (self.case.path / "6_search.rpt").read_text()
        head, tail = text.split("Check: typical setup")
        (self.case.path / "6_search.rpt").write_text(
            head + "Check: typical setup" + tail.replace("Path Type: max", "Path Type: min", 1))
        self.assertFails()

    def test_path_of_a_multi_corner_session(self):
        self.case.edit("6_search.rpt", "Path Type: min\n", "Path Type: min\nCorner: fast\n")
        self.assertFails()

    def test_view_twice(self):
        text = (self.case.path / "6_search.rpt").read_text()
        fast = "View: fast" + text.split("View: fast")[1].split("View: slow")[0]
        (self.case.path / "6_search.rpt").write_text(text + fast)
        self.assertFails()


class RealRun(unittest.TestCase):
    """Reports copied from a flow run, see ORIGIN in their folder."""

    EXPECTED = {
        "route_violations": 0, "drc_violations": 0, "antenna_violations": 0,
        "setup_slack_ns": 0.1343, "setup_slack_slow_ns": 0.1343, "setup_slack_fast_ns": 0.7482,
        "hold_slack_ns": 0.1121, "hold_slack_slow_ns": 0.157, "hold_slack_fast_ns": 0.1121,
        "cell_count": 1108, "area_um2": 10042.1,
        "power_slow_mw": 0.939, "power_fast_mw": 1.36, "power_mw": 1.36,
    }

    SEARCH = {
        "search_setup_slack_ns": 0.5844, "search_setup_slack_typical_ns": 0.5844,
        "search_setup_slack_fast_ns": 0.5914, "search_setup_slack_slow_ns": -0.4595,
        "search_hold_slack_ns": 0.1242, "search_hold_slack_typical_ns": 0.1258,
        "search_hold_slack_fast_ns": 0.1242, "search_hold_slack_slow_ns": 0.157,
        "search_fb_typical_mhz": 76.34, "search_fb_fast_mhz": 110.77, "search_fb_slow_mhz": 56.76,
    }

    def setUp(self):
        print(f"\n  {self.id().split('.')[-1]}", file=sys.stderr)

    def test_figures(self):
        figures = reports.collect(FIXTURES, FIXTURES, CORNERS)
        self.assertEqual(sorted(figures), sorted(self.EXPECTED))
        for name, value in self.EXPECTED.items():
            with self.subTest(name=name):
                self.assertAlmostEqual(figures[name], value, places=6)

    def test_search_figures(self):
        figures = reports.collect(FIXTURES, FIXTURES, CORNERS)
        text = reports.read_text(FIXTURES / "6_search.rpt")
        search = reports.search_figures(text, RATES, GATED, figures)
        self.assertEqual(sorted(search), sorted(self.SEARCH))
        for name, value in self.SEARCH.items():
            with self.subTest(name=name):
                self.assertAlmostEqual(search[name], value, places=6)


if __name__ == "__main__":
    unittest.main()
