# Pump bench post script tests

import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "bench", "pump_post.py")
CASES = os.path.join(ROOT, "tests", "cases", "pump")


def run_case(*overlays, remove=(), arguments=()):
    """Run the script on the base case with some files replaced or removed."""
    with tempfile.TemporaryDirectory() as folder:
        for name in ("base",) + overlays:
            source = os.path.join(CASES, name)
            for entry in os.listdir(source):
                shutil.copy(os.path.join(source, entry), folder)
        for entry in remove:
            os.remove(os.path.join(folder, entry))
        done = subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True,
                              env=dict(os.environ, SIGNOFF_DIR=folder), cwd=ROOT)
    found = {}
    for line in done.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name] = float(value)
    return done.returncode, found, done.stderr


class KnownAnswer(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        print("pump_post: known-answer case")
        cls.code, cls.found, cls.errors = run_case()

    def test_runs(self):
        self.assertEqual(self.code, 0, self.errors)

    def test_leakage(self):
        self.assertAlmostEqual(self.found["idle_leak_na"], 1.5, places=6)
        self.assertAlmostEqual(self.found["idle_leak_idle_na"], 1.5, places=6)
        self.assertAlmostEqual(self.found["idle_leak_holdover_na"], 0.7, places=6)
        self.assertAlmostEqual(self.found["idle_leak_idle_signed_na"], 1.5, places=6)
        self.assertAlmostEqual(self.found["idle_leak_holdover_signed_na"], -0.7, places=6)

    def test_vdump_offset(self):
        self.assertAlmostEqual(self.found["vdump_offset_mv"], 150, places=3)
        self.assertAlmostEqual(self.found["vdump_offset_mv_04"], 50, places=3)
        self.assertAlmostEqual(self.found["vdump_offset_mv_09"], 100, places=3)
        self.assertAlmostEqual(self.found["vdump_offset_mv_14"], 150, places=3)

    def test_pump_currents(self):
        # up falls and dn rises with vctrl, so a swapped spot or sign shows
        self.assertAlmostEqual(self.found["iup_ua_04"], 62, places=4)
        self.assertAlmostEqual(self.found["iup_ua_09"], 60, places=4)
        self.assertAlmostEqual(self.found["iup_ua_14"], 58, places=4)
        self.assertAlmostEqual(self.found["idn_ua_04"], 59, places=4)
        self.assertAlmostEqual(self.found["idn_ua_09"], 60, places=4)
        self.assertAlmostEqual(self.found["idn_ua_14"], 61, places=4)

    def test_supply(self):
        self.assertAlmostEqual(self.found["supply_pump_ua"], 180, places=4)
        self.assertAlmostEqual(self.found["supply_cpbias_ua"], 20, places=4)
        self.assertAlmostEqual(self.found["supply_cgmbias_ua"], 130, places=4)

    def test_locked_charge(self):
        self.assertAlmostEqual(self.found["qlock_fc_04"], 0.6, places=4)
        self.assertAlmostEqual(self.found["qlock_fc_09"], -1.2, places=4)
        self.assertAlmostEqual(self.found["qlock_fc_14"], 0.3, places=4)

    def test_static_phase(self):
        # 1.2 fC at 0.9 V over Icp = 60 uA
        self.assertAlmostEqual(self.found["static_phase_est_ps"], 20.0, places=3)


class Worst(unittest.TestCase):
    def test_leak_first_negative(self):
        print("pump_post: largest leakage first, negative")
        code, found, errors = run_case("leak_first")
        self.assertEqual(code, 0, errors)
        self.assertAlmostEqual(found["idle_leak_na"], 2.5, places=6)
        self.assertAlmostEqual(found["idle_leak_idle_signed_na"], -2.5, places=6)

    def test_leak_last_positive(self):
        print("pump_post: largest leakage last, positive, in holdover")
        code, found, errors = run_case("leak_last")
        self.assertEqual(code, 0, errors)
        self.assertAlmostEqual(found["idle_leak_na"], 3.2, places=6)
        self.assertAlmostEqual(found["idle_leak_holdover_signed_na"], 3.2, places=6)
        self.assertAlmostEqual(found["idle_leak_idle_na"], 1.5, places=6)

    def test_phase_first(self):
        print("pump_post: largest locked charge at 0.4 V")
        code, found, errors = run_case("phase_first")
        self.assertEqual(code, 0, errors)
        self.assertAlmostEqual(found["qlock_fc_04"], -2.0, places=4)
        # Icp at 0.4 V is (62 + 59) / 2 uA
        self.assertAlmostEqual(found["static_phase_est_ps"], 2.0e-15 / 60.5e-6 * 1e12, places=3)

    def test_phase_last(self):
        print("pump_post: largest locked charge at 1.4 V")
        code, found, errors = run_case("phase_last")
        self.assertEqual(code, 0, errors)
        self.assertAlmostEqual(found["static_phase_est_ps"], 1.5e-15 / 59.5e-6 * 1e12, places=3)


class BadInput(unittest.TestCase):
    def expect_failure(self, *overlays, remove=()):
        code, found, errors = run_case(*overlays, remove=remove)
        self.assertNotEqual(code, 0)
        self.assertNotIn("idle_leak_na", found)
        self.assertTrue(errors.strip())

    def test_missing_sweep(self):
        print("pump_post: missing holdover sweep")
        self.expect_failure(remove=("pump_holdover.txt",))

    def test_missing_transient(self):
        print("pump_post: missing locked transient")
        self.expect_failure(remove=("pump_lock_14.txt",))

    def test_garbled(self):
        print("pump_post: garbled up sweep")
        self.expect_failure("garbled")

    def test_short_sweep(self):
        print("pump_post: sweep that stops at 0.95 V")
        self.expect_failure("short_sweep")

    def test_not_finite(self):
        print("pump_post: nan in the idle sweep")
        self.expect_failure("not_finite")

    def test_short_transient(self):
        print("pump_post: transient under three periods")
        self.expect_failure("short_transient")

    def test_dead_bias(self):
        print("pump_post: pump with no bias current")
        self.expect_failure("dead_bias")

    def test_no_folder(self):
        print("pump_post: SIGNOFF_DIR unset")
        env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        done = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=env, cwd=ROOT)
        self.assertNotEqual(done.returncode, 0)


class SweepsOnly(unittest.TestCase):
    LOCKS = ("pump_lock_04.txt", "pump_lock_09.txt", "pump_lock_14.txt")

    def test_known_answer(self):
        print("pump_post: sweeps only, no transients present")
        code, found, errors = run_case(remove=self.LOCKS, arguments=("--sweeps",))
        self.assertEqual(code, 0, errors)
        self.assertAlmostEqual(found["idle_leak_na"], 1.5, places=6)
        self.assertAlmostEqual(found["idle_leak_holdover_signed_na"], -0.7, places=6)
        self.assertAlmostEqual(found["vdump_offset_mv_14"], 150, places=3)
        self.assertAlmostEqual(found["idn_ua_04"], 59, places=4)
        self.assertNotIn("qlock_fc_09", found)
        self.assertNotIn("static_phase_est_ps", found)

    def test_worst_in_holdover(self):
        print("pump_post: sweeps only, largest leakage in holdover")
        code, found, errors = run_case("leak_last", remove=self.LOCKS, arguments=("--sweeps",))
        self.assertEqual(code, 0, errors)
        self.assertAlmostEqual(found["idle_leak_na"], 3.2, places=6)

    def test_worst_in_idle(self):
        print("pump_post: sweeps only, largest leakage in idle, negative")
        code, found, errors = run_case("leak_first", remove=self.LOCKS, arguments=("--sweeps",))
        self.assertEqual(code, 0, errors)
        self.assertAlmostEqual(found["idle_leak_na"], 2.5, places=6)

    def expect_failure(self, *overlays, remove=(), arguments=("--sweeps",)):
        code, found, errors = run_case(*overlays, remove=remove + self.LOCKS, arguments=arguments)
        self.assertNotEqual(code, 0)
        self.assertNotIn("idle_leak_na", found)
        self.assertTrue(errors.strip())

    def test_missing_holdover(self):
        print("pump_post: sweeps only, missing holdover sweep")
        self.expect_failure(remove=("pump_holdover.txt",))

    def test_dead_bias(self):
        print("pump_post: sweeps only, pump with no bias current")
        self.expect_failure("dead_bias")

    def test_short_sweep(self):
        print("pump_post: sweeps only, sweep that stops at 0.95 V")
        self.expect_failure("short_sweep")

    def test_unknown_argument(self):
        print("pump_post: unknown argument")
        self.expect_failure(arguments=("--sweep",))


if __name__ == "__main__":
    unittest.main()
