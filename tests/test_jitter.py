# Jitter bench measurement tests

import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import jitter  # noqa: E402

CASES = ROOT / "tests" / "cases" / "jitter"
MeasureError = jitter.MeasureError

LOW, HIGH = jitter.BAND
CARRIER = jitter.TARGET_HZ


def flat_for(picoseconds):
    """Flat phase spectrum that integrates to the given jitter over the band."""
    return (2 * math.pi * CARRIER * picoseconds * 1e-12) ** 2 / (HIGH - LOW)


class Integration(unittest.TestCase):
    def test_flat_spectrum_gives_known_jitter(self):
        print("jitter: a flat spectrum sized for 1 ps over 100 kHz to 25 MHz")
        offsets = jitter.offset_grid()
        psd = np.full(len(offsets), flat_for(1.0))
        self.assertAlmostEqual(jitter.rms_ps(offsets, psd), 1.0, delta=0.01)

    def test_factor_of_two_shows(self):
        print("jitter: twice the spectrum gives sqrt 2 the jitter, four times gives twice")
        offsets = jitter.offset_grid()
        psd = np.full(len(offsets), flat_for(1.0))
        self.assertAlmostEqual(jitter.rms_ps(offsets, 2 * psd), math.sqrt(2), delta=0.01)
        self.assertAlmostEqual(jitter.rms_ps(offsets, 4 * psd), 2.0, delta=0.02)

    def test_carrier_scales_jitter(self):
        print("jitter: the same phase at half the carrier is twice the time")
        offsets = jitter.offset_grid()
        psd = np.full(len(offsets), flat_for(1.0))
        self.assertAlmostEqual(jitter.rms_ps(offsets, psd, CARRIER / 2), 2.0, delta=0.02)

    def test_power_law_exact(self):
        print("jitter: A / f^2 and A / f over the band against their closed forms")
        offsets = jitter.offset_grid(points=11)
        self.assertAlmostEqual(jitter.integrate(offsets, 1e-3 / offsets ** 2) / (1e-3 * (1 / LOW - 1 / HIGH)),
                               1, delta=1e-9)
        self.assertAlmostEqual(jitter.integrate(offsets, 1e-3 / offsets) / (1e-3 * math.log(HIGH / LOW)),
                               1, delta=1e-9)

    def test_band_limits_honoured(self):
        print("jitter: noise outside 100 kHz to 25 MHz is left out")
        offsets = np.array([1e4, LOW, HIGH, 1e8])
        psd = np.array([1e-3, 1e-9, 1e-9, 1e-3])
        self.assertAlmostEqual(jitter.integrate(offsets, psd) / (1e-9 * (HIGH - LOW)), 1, delta=1e-9)

    def test_short_grid_fails(self):
        print("jitter: a spectrum that stops inside the band fails")
        with self.assertRaises(MeasureError):
            jitter.integrate(np.array([2e5, 1e6, HIGH]), np.ones(3))
        with self.assertRaises(MeasureError):
            jitter.integrate(np.array([LOW, 1e6, 20e6]), np.ones(3))

    def test_bad_spectra_fail(self):
        print("jitter: NaN, zero, negative, unequal or falling spectra fail")
        offsets = jitter.offset_grid(points=5)
        for bad in (np.nan, 0.0, -1e-12, np.inf):
            psd = np.full(5, 1e-12)
            psd[2] = bad
            with self.assertRaises(MeasureError):
                jitter.integrate(offsets, psd)
        with self.assertRaises(MeasureError):
            jitter.integrate(offsets, np.ones(4))
        with self.assertRaises(MeasureError):
            jitter.integrate(offsets[::-1], np.ones(5))

    def test_loglog_reading(self):
        print("jitter: a power law read on log-log axes, and no reading outside its range")
        at = np.array([1e4, 1e6, 1e8])
        values = jitter.loglog(np.array([1e5, 1e7]), at, 1 / at ** 2)
        np.testing.assert_allclose(values, [1e-10, 1e-14], rtol=1e-9)
        with self.assertRaises(MeasureError):
            jitter.loglog(np.array([1e3]), at, 1 / at ** 2)

    def test_dbc(self):
        print("jitter: 2e-10 rad^2/Hz one-sided is -100 dBc/Hz")
        self.assertAlmostEqual(float(jitter.dbc(2e-10)), -100.0, places=9)


class Duty(unittest.TestCase):
    def test_known_duty(self):
        print("jitter: a 270 ps reset pulse in 20 ns is 1.35%")
        self.assertAlmostEqual(jitter.duty(270e-12), 0.0135, places=12)

    def test_weighting_follows_the_duty_not_its_square(self):
        print("jitter: on and idle noise weighted by the duty, both orders")
        fraction = 0.0135
        found = jitter.duty_weighted(np.array([1.0, 0.0]), np.array([0.0, 1.0]), fraction)
        np.testing.assert_allclose(found, [fraction, 1 - fraction], rtol=1e-12)
        found = jitter.duty_weighted(np.array([0.0, 1.0]), np.array([1.0, 0.0]), fraction)
        np.testing.assert_allclose(found, [1 - fraction, fraction], rtol=1e-12)

    def test_bad_duty_fails(self):
        print("jitter: no duty from a pulse of zero or a whole period, nor unequal spectra")
        for pulse in (0.0, -1e-12, 20e-9, 30e-9):
            with self.assertRaises(MeasureError):
                jitter.duty(pulse)
        with self.assertRaises(MeasureError):
            jitter.duty_weighted(np.ones(2), np.ones(2), 1.0)
        with self.assertRaises(MeasureError):
            jitter.duty_weighted(np.ones(2), np.ones(3), 0.5)


class EdgeBound(unittest.TestCase):
    def test_timing_spectrum(self):
        print("jitter: 1 ps edges at 50 MHz are 4e-32 s^2/Hz one-sided")
        self.assertAlmostEqual(jitter.timing_psd(1e-12, 50e6) / 4e-32, 1, places=12)
        self.assertAlmostEqual(jitter.timing_psd(2e-12, 50e6) / 4e-32, 4, places=12)

    def test_path_sigma(self):
        print("jitter: kT/C of one 1 fF node at 27 C over 10 V/ns, doubled")
        node = math.sqrt(jitter.BOLTZMANN * 300.15 / 1e-15) / 1e10
        self.assertAlmostEqual(jitter.path_sigma([1e10], 27) / (2 * node), 1, places=9)
        self.assertAlmostEqual(jitter.path_sigma([1e10] * 4, 27) / jitter.path_sigma([1e10], 27), 2, places=9)
        self.assertAlmostEqual(jitter.path_sigma([2e10], 27) / jitter.path_sigma([1e10], 27), 0.5, places=9)
        hot = jitter.path_sigma([1e10], 125) / jitter.path_sigma([1e10], 27)
        self.assertAlmostEqual(hot, math.sqrt(398.15 / 300.15), places=9)
        for bad in ([], [0.0], [math.nan], [-1e10]):
            with self.assertRaises(MeasureError):
                jitter.path_sigma(bad, 27)

    def test_causal_nodes(self):
        print("jitter: the nets traced back from an edge, with an unlinked, a late and an early net left out")
        time = np.arange(0, 1001) * 1e-12

        def ramp(cross, slope):
            return np.clip(0.9 + slope * (time - cross), 0, 1.8)

        waves = {"a": ramp(100e-12, 10e9), "b": ramp(200e-12, 20e9), "out": ramp(300e-12, 30e9),
                 "side": ramp(150e-12, 10e9), "late": ramp(400e-12, 10e9), "early": ramp(50e-12, 10e9)}
        linked = {"out": {"b", "late"}, "b": {"a"}, "a": {"early"}}
        found = jitter.causal_nodes(time, waves, linked, "out", 80e-12, 300e-12, 0.9)
        self.assertEqual(set(found), {"out", "b", "a"})
        self.assertAlmostEqual(found["a"] / 10e9, 1, places=6)
        self.assertAlmostEqual(found["b"] / 20e9, 1, places=6)
        self.assertAlmostEqual(found["out"] / 30e9, 1, places=6)
        with self.assertRaises(MeasureError):
            jitter.causal_nodes(time, waves, linked, "out", 80e-12, 250e-12, 0.9)
        with self.assertRaises(MeasureError):
            jitter.causal_nodes(time, waves, linked, "missing", 80e-12, 300e-12, 0.9)

    def test_links_and_nets(self):
        print("jitter: links and nets of a three-level netlist, with supplies left out")
        text = (CASES / "nets.spice").read_text()
        linked = jitter.links(text, "chain", "xc.")
        self.assertEqual(linked["xc.xb1.n"], {"in"})
        self.assertEqual(linked["xc.mid"], {"xc.xb1.n"})
        self.assertEqual(linked["out"], {"xc.xb2.n", "xc.tap"})
        self.assertEqual(linked["xc.tap"], {"out"})
        self.assertNotIn("vdd", linked)
        self.assertEqual(set(jitter.internal_nets(text, "chain", "xc.")),
                         {"xc.mid", "xc.tap", "xc.xb1.n", "xc.xb2.n"})
        self.assertEqual(jitter.internal_nets(text, "inv", "xi."), [])
        with self.assertRaises(MeasureError):
            jitter.links(text, "divn", "xdivn.")
        with self.assertRaises(MeasureError):
            jitter.internal_nets(text, "divn", "xdivn.")


class Shares(unittest.TestCase):
    def figures(self, ring, pump):
        found = {name: 1e-9 for name in jitter.SOURCES}
        found.update(ring=ring, pump_bias=pump)
        return found

    def test_root_sum_of_squares(self):
        print("jitter: 3 and 4 ps make 5 ps, the ring's share of the variance both ways")
        total, share = jitter.shares(self.figures(3.0, 4.0))
        self.assertAlmostEqual(total, 5.0, places=6)
        self.assertAlmostEqual(share, 36.0, places=4)
        total, share = jitter.shares(self.figures(4.0, 3.0))
        self.assertAlmostEqual(total, 5.0, places=6)
        self.assertAlmostEqual(share, 64.0, places=4)

    def test_largest_both_orders(self):
        print("jitter: the largest share is named whichever way round")
        self.assertEqual(jitter.largest(self.figures(3.0, 4.0)), "pump_bias")
        self.assertEqual(jitter.largest(self.figures(4.0, 3.0)), "ring")
        with self.assertRaises(MeasureError):
            jitter.largest({})

    def test_missing_or_bad_share_fails(self):
        print("jitter: a missing, zero or NaN share fails")
        found = self.figures(3.0, 4.0)
        del found["outbuf"]
        with self.assertRaises(MeasureError):
            jitter.shares(found)
        for bad in (0.0, math.nan, -1.0):
            with self.assertRaises(MeasureError):
                jitter.shares(self.figures(bad, 4.0))


class ModelOutput(unittest.TestCase):
    OFFSETS = np.array([1e5, 2e6, 25e6])

    def read(self, name, offsets=None):
        text = (CASES / f"transfer_{name}.txt").read_text()
        return jitter.parse_transfer(text, self.OFFSETS if offsets is None else offsets)

    def test_good_output(self):
        print("jitter: transfers, crossover and margin read from the model's lines")
        found = self.read("good")
        np.testing.assert_allclose(found["reference"], [585, 778, 0.49])
        np.testing.assert_allclose(found["current"], [6.42e12, 8.53e12, 5.37e9])
        np.testing.assert_allclose(found["ring"], [6.9e-5, 0.975, 1.02])
        self.assertAlmostEqual(found["crossover_hz"], 2312676.6)
        self.assertAlmostEqual(found["phase_margin_deg"], 53.386)

    def test_bad_output_fails(self):
        for name in ("missing_line", "garbled", "nan", "no_margin", "negative", "empty"):
            print(f"jitter: model output '{name}' fails")
            with self.assertRaises(MeasureError):
                self.read(name)

    def test_other_offsets_fail(self):
        print("jitter: model lines at other offsets than asked fail")
        with self.assertRaises(MeasureError):
            self.read("good", np.array([1e5, 3e6, 25e6]))


class SourcesFile(unittest.TestCase):
    def test_written_table(self):
        print("jitter: the sources table holds offset_hz, each source and the total in dBc/Hz")
        offsets = np.array([1e5, 1e6])
        spectra = {"ring": np.array([2e-10, 2e-12]), "total": np.array([4e-10, 2e-11])}
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "jitter_sources.csv"
            jitter.write_sources(path, offsets, spectra)
            lines = path.read_text().splitlines()
        self.assertEqual(lines[0], "offset_hz,ring,total")
        first = [float(word) for word in lines[1].split(",")]
        self.assertAlmostEqual(first[0], 1e5)
        self.assertAlmostEqual(first[1], -100.0, places=3)
        self.assertAlmostEqual(first[2], -96.990, places=3)
        self.assertEqual(len(lines), 3)


if __name__ == "__main__":
    unittest.main()
