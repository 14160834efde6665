"""Tests of the datasheet plot readers and scripts"""

import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "plots"
PLOTS = ROOT / "doc" / "plots"
sys.path.insert(0, str(PLOTS))
import common  # noqa: E402


class Scratch(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write(self, name, text):
        path = self.folder / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        return path

    def edited(self, case, old, new, name=None):
        text = (CASES / case).read_text()
        self.assertIn(old, text)
        return self.write(name or case, text.replace(old, new, 1))


class ParamsTest(Scratch):
    def test_known_ring(self):
        params = common.read_params(CASES / "params.txt")
        vctrl, bands = common.ring_curves(params)
        self.assertEqual(params["corner"], "tt")
        np.testing.assert_allclose(vctrl, [0.4, 0.9, 1.4])
        self.assertEqual(len(bands), 16)
        np.testing.assert_allclose(bands[0], [1.4e9, 1.9e9, 2.4e9])
        np.testing.assert_allclose(bands[15], [0.65e9, 1.15e9, 1.65e9])
        self.assertEqual(common.point_label(params), "tt, 27 C, 1.80 V")

    def test_missing_band_fails(self):
        path = self.edited("params.txt", "ring_band_9_hz", "# ring_band_9_hz")
        with self.assertRaisesRegex(common.PlotError, "ring_band_9_hz"):
            common.ring_curves(common.read_params(path))

    def test_short_band_fails(self):
        path = self.edited("params.txt", "ring_band_4_hz 1.2e+09 1.7e+09 2.2e+09", "ring_band_4_hz 1.2e+09 1.7e+09")
        with self.assertRaisesRegex(common.PlotError, "2 values for 3"):
            common.ring_curves(common.read_params(path))

    def test_falling_voltages_fail(self):
        path = self.edited("params.txt", "ring_vctrl_v 0.4 0.9 1.4", "ring_vctrl_v 0.9 0.4 1.4")
        with self.assertRaisesRegex(common.PlotError, "rising"):
            common.ring_curves(common.read_params(path))

    def test_garbled_number_fails(self):
        path = self.edited("params.txt", "1.9e+09", "1.9e+O9")
        with self.assertRaisesRegex(common.PlotError, "not a number"):
            common.read_params(path)

    def test_repeated_name_fails(self):
        path = self.edited("params.txt", "temp_c 27", "temp_c 27\ntemp_c 125")
        with self.assertRaisesRegex(common.PlotError, "twice"):
            common.read_params(path)

    def test_missing_temperature_fails(self):
        path = self.edited("params.txt", "temp_c 27", "")
        with self.assertRaisesRegex(common.PlotError, "temp_c"):
            common.point_label(common.read_params(path))

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(common.PlotError, "cannot read"):
            common.read_params(self.folder / "params.txt")


class FindTest(Scratch):
    def test_one_file_under_a_folder(self):
        path = self.write("spec/model/tt_temp_27.0/params.txt", "corner tt\n")
        self.assertEqual(common.find_one(self.folder, "params.txt"), path)
        self.assertEqual(common.find_one(path, "params.txt"), path)

    def test_two_files_fail(self):
        self.write("a/params.txt", "corner tt\n")
        self.write("b/params.txt", "corner ss_hot\n")
        with self.assertRaisesRegex(common.PlotError, "2 files"):
            common.find_one(self.folder, "params.txt")

    def test_no_file_fails(self):
        with self.assertRaisesRegex(common.PlotError, "no params.txt"):
            common.find_one(self.folder, "params.txt")


class PhaseTest(Scratch):
    def test_known_errors_in_ps(self):
        cycles, edges, errors, vctrl = common.read_phase(CASES / "settle_phase.txt")
        np.testing.assert_array_equal(cycles, [0, 1, 2, 3, 4])
        np.testing.assert_allclose(errors, [-1000.4, -589.0, -215.0, 40.0, 33.0])
        self.assertAlmostEqual(edges[1], 41e-9)
        self.assertAlmostEqual(vctrl[2], 0.921)

    def test_missing_cycle_fails(self):
        path = self.edited("settle_phase.txt", "\n2 6.1", "\n3 6.1")
        with self.assertRaisesRegex(common.PlotError, "count up"):
            common.read_phase(path)

    def test_short_line_fails(self):
        path = self.edited("settle_phase.txt", " 0.921000", "")
        with self.assertRaisesRegex(common.PlotError, "line 4"):
            common.read_phase(path)

    def test_step_log(self):
        errors, vlock = common.read_step_log(CASES / "model_settling_run.log")
        np.testing.assert_allclose(errors, [-1000.4, -630.0, -256.0, 10.0, 29.0])
        self.assertAlmostEqual(vlock, 0.88803)

    def test_step_log_without_vlock_fails(self):
        path = self.edited("model_settling_run.log", "vlock_v = 0.88803", "")
        with self.assertRaisesRegex(common.PlotError, "vlock_v"):
            common.read_step_log(path)

    def test_step_log_out_of_order_fails(self):
        path = self.edited("model_settling_run.log", "\n2 -2.56", "\n7 -2.56")
        with self.assertRaisesRegex(common.PlotError, "cycle 2 expected"):
            common.read_step_log(path)

    def test_step_log_garbled_error_fails(self):
        path = self.edited("model_settling_run.log", "-6.300000e-10", "-6.3x0e-10")
        with self.assertRaisesRegex(common.PlotError, "not a number"):
            common.read_step_log(path)


class TraceTest(Scratch):
    def test_one_ratio_only(self):
        time, ring, vctrl, band, lock = common.read_trace(CASES / "trace.csv", 4)
        np.testing.assert_allclose(time, [0, 0.64, 2.08, 3.52, 4.96, 6.4, 9.0])
        np.testing.assert_array_equal(band, [8, 8, 4, 6, 7, 7, 7])
        np.testing.assert_array_equal(lock, [0, 0, 0, 0, 0, 0, 1])
        self.assertAlmostEqual(ring[2], 1.208e9)
        self.assertAlmostEqual(vctrl[5], 0.887)
        time, _, _, band, _ = common.read_trace(CASES / "trace.csv", 3)
        np.testing.assert_array_equal(band, [8, 8, 9])

    def test_absent_ratio_fails(self):
        with self.assertRaisesRegex(common.PlotError, "ratio code 0"):
            common.read_trace(CASES / "trace.csv", 0)

    def test_missing_column_fails(self):
        path = self.edited("trace.csv", "ring_hz", "ring_ghz")
        with self.assertRaisesRegex(common.PlotError, "ring_hz"):
            common.read_trace(path, 4)

    def test_short_row_fails(self):
        path = self.edited("trace.csv", "4,2.080000,0.890000,1.208000e+09,4,0", "4,2.080000,0.890000,1.208000e+09,4")
        with self.assertRaisesRegex(common.PlotError, "5 values for 6"):
            common.read_trace(path, 4)

    def test_time_going_back_fails(self):
        path = self.edited("trace.csv", "4,3.520000", "4,1.520000")
        with self.assertRaisesRegex(common.PlotError, "do not rise"):
            common.read_trace(path, 4)


class SourcesTest(Scratch):
    def test_known_sources(self):
        offsets, sources = common.read_sources(CASES / "sources.csv")
        np.testing.assert_allclose(offsets, [1e5, 1e6, 5e6, 2.5e7])
        self.assertEqual(list(sources), ["ring", "pump_bias", "filter", "detector_dividers", "outbuf", "total"])
        np.testing.assert_allclose(sources["pump_bias"], [-110, -112, -125, -140])
        np.testing.assert_allclose(sources["total"], [-109.3, -110.3, -115.1, -125.8])

    def test_missing_total_fails(self):
        path = self.edited("sources.csv", ",total", ",sum")
        with self.assertRaisesRegex(common.PlotError, "total"):
            common.read_sources(path)

    def test_offset_not_first_fails(self):
        path = self.edited("sources.csv", "offset_hz,ring", "ring,offset_hz")
        with self.assertRaisesRegex(common.PlotError, "first column"):
            common.read_sources(path)

    def test_falling_offsets_fail(self):
        path = self.edited("sources.csv", "5e6,", "5e5,")
        with self.assertRaisesRegex(common.PlotError, "rising"):
            common.read_sources(path)

    def test_garbled_value_fails(self):
        path = self.edited("sources.csv", "-125.0,", "nan,")
        with self.assertRaisesRegex(common.PlotError, "not finite"):
            common.read_sources(path)

    def test_short_row_fails(self):
        path = self.edited("sources.csv", ",-109.3", "")
        with self.assertRaisesRegex(common.PlotError, "6 values for 7"):
            common.read_sources(path)

    def test_empty_file_fails(self):
        with self.assertRaisesRegex(common.PlotError, "empty"):
            common.read_sources(self.write("sources.csv", "\n"))


class ScriptTest(Scratch):
    def run_script(self, name, *args):
        command = [sys.executable, str(PLOTS / name), *map(str, args), "--run", "test cases"]
        return subprocess.run(command, capture_output=True, text=True, check=False)

    def check_png(self, path):
        from PIL import Image
        self.assertTrue(path.exists())
        self.assertLessEqual(path.stat().st_size, common.MAX_BYTES)
        with Image.open(path) as image:
            self.assertEqual(image.size, (common.WIDTH_PX, common.HEIGHT_PX))

    def test_tuning(self):
        out = self.folder / "tuning.png"
        params = CASES / "params.txt"
        done = self.run_script("tuning.py", params, params, params, "--out", out)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.check_png(out)

    def test_tuning_without_file_fails(self):
        out = self.folder / "tuning.png"
        done = self.run_script("tuning.py", self.folder, "--out", out)
        self.assertEqual(done.returncode, 1)
        self.assertIn("no params.txt", done.stderr)
        self.assertFalse(out.exists())

    def test_lock(self):
        out = self.folder / "lock.png"
        done = self.run_script("lock.py", CASES, "--trace", CASES / "trace.csv", "--out", out)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("3 band changes", done.stderr)
        self.assertIn("lock at 9.00 us", done.stderr)
        self.check_png(out)

    def test_lock_draws_the_whole_run(self):
        loop = self.folder / "loop"
        shutil.copytree(CASES, loop)
        (loop / "ten_phase.txt").rename(loop / "loop_phase.txt")
        out = self.folder / "lock.png"
        done = self.run_script("lock.py", loop, "--trace", CASES / "trace.csv", "--out", out)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("loop_phase.txt", done.stderr)
        self.check_png(out)

    def test_lock_without_transistor_run_fails(self):
        loop = self.folder / "loop"
        shutil.copytree(CASES, loop)
        (loop / "ten_phase.txt").unlink()
        out = self.folder / "lock.png"
        done = self.run_script("lock.py", loop, "--trace", CASES / "trace.csv", "--out", out)
        self.assertEqual(done.returncode, 1)
        self.assertIn("no ten_phase.txt", done.stderr)
        self.assertFalse(out.exists())

    def test_lock_without_trace_fails(self):
        out = self.folder / "lock.png"
        done = self.run_script("lock.py", CASES, "--trace", self.folder / "trace.csv", "--out", out)
        self.assertEqual(done.returncode, 1)
        self.assertFalse(out.exists())

    def test_lock_without_settling_run_fails(self):
        loop = self.folder / "loop"
        shutil.copytree(CASES, loop)
        (loop / "settle_phase.txt").unlink()
        out = self.folder / "lock.png"
        done = self.run_script("lock.py", loop, "--trace", CASES / "trace.csv", "--out", out)
        self.assertEqual(done.returncode, 1)
        self.assertIn("no settle_phase.txt", done.stderr)
        self.assertFalse(out.exists())

    def test_phase_noise(self):
        out = self.folder / "noise.png"
        done = self.run_script("phase_noise.py", CASES / "sources.csv", "--out", out)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.check_png(out)

    def test_phase_noise_short_range_fails(self):
        path = self.edited("sources.csv", "2.5e7,", "2.0e7,")
        out = self.folder / "noise.png"
        done = self.run_script("phase_noise.py", path, "--out", out)
        self.assertEqual(done.returncode, 1)
        self.assertIn("short of", done.stderr)
        self.assertFalse(out.exists())


if __name__ == "__main__":
    unittest.main()
