"""Tests of tools/rtmeas.py: known answers, both orders where a worst is picked, bad input."""
import math
import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import rtmeas  # noqa: E402
from rtmeas import MeasureError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def rlc_amp(f, f0, q, r=100.0):
    return r / np.sqrt(1 + q ** 2 * (f / f0 - f0 / f) ** 2)


class Tone(unittest.TestCase):
    def setUp(self):
        self.t = np.arange(0, 40e-9, 20e-12)

    def test_known_amplitude_and_phase(self):
        v = 0.2 * np.sin(2 * math.pi * 2.14e9 * self.t) + 0.05 * np.sin(2 * math.pi * 4.28e9 * self.t) + 1.8
        c = rtmeas.tone(self.t, v, 2.14e9, 5e-9, 35e-9)
        self.assertAlmostEqual(abs(c), 0.2, delta=0.002)      # a factor of 2 fails
        self.assertAlmostEqual(np.angle(c), -math.pi / 2, delta=0.02)  # sine: -90 degrees
        # the harmonic has under 16 points a period at 20 ps: refused, not read low
        with self.assertRaises(MeasureError):
            rtmeas.tone(self.t, v, 4.28e9, 5e-9, 35e-9)
        tf = np.arange(0, 40e-9, 5e-12)
        vf = 0.2 * np.sin(2 * math.pi * 2.14e9 * tf) + 0.05 * np.sin(2 * math.pi * 4.28e9 * tf)
        self.assertAlmostEqual(abs(rtmeas.tone(tf, vf, 4.28e9, 5e-9, 35e-9)), 0.05, delta=0.001)

    def test_wrong_bin_reads_nothing(self):
        v = 0.2 * np.sin(2 * math.pi * 2.14e9 * self.t)
        self.assertLess(abs(rtmeas.tone(self.t, v, 2.14e9 * 1.1, 5e-9, 35e-9)), 0.02)

    def test_sign_of_a_negated_tone(self):
        v = -0.2 * np.sin(2 * math.pi * 2.14e9 * self.t)
        self.assertAlmostEqual(np.angle(rtmeas.tone(self.t, v, 2.14e9, 5e-9, 35e-9)), math.pi / 2, delta=0.02)

    def test_bad_input(self):
        v = np.sin(2 * math.pi * 2.14e9 * self.t)
        with self.assertRaises(MeasureError):
            rtmeas.tone(self.t, v, 2.14e9, 30e-9, 50e-9)        # outside the record
        with self.assertRaises(MeasureError):
            rtmeas.tone(self.t, v, 2.14e9, 5e-9, 5.5e-10 + 5e-9)  # under 2 periods
        v2 = v.copy()
        v2[100] = np.nan
        with self.assertRaises(MeasureError):
            rtmeas.tone(self.t, v2, 2.14e9, 5e-9, 35e-9)
        with self.assertRaises(MeasureError):
            rtmeas.tone(self.t[::20], v[::20], 2.14e9, 5e-9, 35e-9)  # too coarse


class Resonance(unittest.TestCase):
    def test_known_peak(self):
        f = 2.14e9 * (1 + 0.025 * np.arange(-3, 4))
        a = rlc_amp(f, 2.171e9, 4.65)
        self.assertAlmostEqual(rtmeas.resonance(f, a) / 1e9, 2.171, delta=1e-4)

    def test_order_does_not_matter(self):
        f = 2.14e9 * (1 + 0.025 * np.arange(-3, 4))
        a = rlc_amp(f, 2.12e9, 4.65)
        r1 = rtmeas.resonance(f, a)
        r2 = rtmeas.resonance(f[::-1], a[::-1])
        self.assertAlmostEqual(r1, r2, delta=1.0)
        self.assertAlmostEqual(r1 / 1e9, 2.12, delta=1e-4)

    def test_peak_outside_fails(self):
        f = 2.14e9 * (1 + 0.025 * np.arange(-3, 4))
        with self.assertRaises(MeasureError):
            rtmeas.resonance(f, rlc_amp(f, 2.6e9, 4.65))
        with self.assertRaises(MeasureError):
            rtmeas.resonance(f[:3], rlc_amp(f[:3], 2.1e9, 4.65))
        with self.assertRaises(MeasureError):
            rtmeas.resonance(f, -rlc_amp(f, 2.1e9, 4.65))


class Im3(unittest.TestCase):
    def setUp(self):
        self.t = np.arange(0, 260e-9, 10e-12)
        self.f1, self.f2 = 2.135e9, 2.145e9

    def sig(self, lo_amp, hi_amp):
        w = 2 * math.pi
        return (0.5 * np.cos(w * self.f1 * self.t) + 0.5 * np.cos(w * self.f2 * self.t)
                + lo_amp * np.cos(w * (2 * self.f1 - self.f2) * self.t)
                + hi_amp * np.cos(w * (2 * self.f2 - self.f1) * self.t))

    def test_known_level_both_orders(self):
        d1, _ = rtmeas.im3(self.t, self.sig(0.005, 0.0005), self.f1, self.f2, 50e-9, 250e-9)
        d2, _ = rtmeas.im3(self.t, self.sig(0.0005, 0.005), self.f1, self.f2, 50e-9, 250e-9)
        self.assertAlmostEqual(d1, -40.0, delta=0.2)
        self.assertAlmostEqual(d2, -40.0, delta=0.2)
        d3, _ = rtmeas.im3(self.t, self.sig(0.005, 0.0005), self.f2, self.f1, 50e-9, 250e-9)
        self.assertAlmostEqual(d3, -40.0, delta=0.2)

    def test_factor_of_two(self):
        d, _ = rtmeas.im3(self.t, self.sig(0.01, 0.0), self.f1, self.f2, 50e-9, 250e-9)
        self.assertAlmostEqual(d, -33.98, delta=0.2)

    def test_incoherent_window_fails(self):
        with self.assertRaises(MeasureError):
            rtmeas.im3(self.t, self.sig(0.005, 0.0), self.f1, self.f2, 50e-9, 200e-9)
        with self.assertRaises(MeasureError):
            rtmeas.im3(self.t, self.sig(0.005, 0.0), self.f1, self.f1, 50e-9, 250e-9)


class ReadWrdata(unittest.TestCase):
    def test_reads_and_rejects(self):
        t, (a, b) = rtmeas.read_wrdata(os.path.join(CASES, "wrdata_good.txt"), 2)
        self.assertEqual(len(t), 20)
        self.assertAlmostEqual(a[3], 0.3)
        self.assertAlmostEqual(b[3], -0.3)
        for bad in ("wrdata_garbled.txt", "wrdata_short_row.txt", "missing_file.txt"):
            with self.assertRaises(MeasureError, msg=bad):
                rtmeas.read_wrdata(os.path.join(CASES, bad), 2)


class Warp(unittest.TestCase):
    H = 25e-12

    def test_known_answers_both_ways(self):
        x = math.pi * 2.14e9 * self.H
        self.assertAlmostEqual(rtmeas.unwarp(2.14e9, self.H), math.tan(x) / (math.pi * self.H), delta=1)
        self.assertAlmostEqual(100 * (rtmeas.unwarp(2.14e9, self.H) / 2.14e9 - 1), 0.952, places=3)
        self.assertAlmostEqual(100 * (rtmeas.prewarp(2.14e9, self.H) / 2.14e9 - 1), -0.926, places=3)
        for f in (1.9e9, 2.14e9, 2.4e9):
            self.assertAlmostEqual(rtmeas.unwarp(rtmeas.prewarp(f, self.H), self.H) / f, 1.0, places=12)
            self.assertAlmostEqual(rtmeas.prewarp(rtmeas.unwarp(f, self.H), self.H) / f, 1.0, places=12)

    def test_sign_and_factor_of_two(self):
        up = rtmeas.unwarp(2.14e9, self.H) / 2.14e9 - 1
        down = rtmeas.prewarp(2.14e9, self.H) / 2.14e9 - 1
        self.assertGreater(up, 0)          # the discrete circuit answers as the true one higher up
        self.assertLess(down, 0)
        # the warp goes as the step squared: twice the step, about four times the warp
        up2 = rtmeas.unwarp(2.14e9, 2 * self.H) / 2.14e9 - 1
        self.assertAlmostEqual(up2 / up, 4.0, delta=0.4)

    def test_refused(self):
        for f, h in ((0.0, self.H), (-1e9, self.H), (2e9, 0.0), (float("nan"), self.H)):
            with self.assertRaises(MeasureError):
                rtmeas.unwarp(f, h)
            with self.assertRaises(MeasureError):
                rtmeas.prewarp(f, h)
        with self.assertRaises(MeasureError):
            rtmeas.unwarp(25e9, self.H)    # beyond the step's Nyquist frequency

    def test_seen_frequency_on_the_records_steps(self):
        fs = rtmeas.prewarp(2.14e9, self.H)
        t = np.arange(0, 20e-9, self.H)
        self.assertAlmostEqual(rtmeas.seen_frequency(t, fs, 5e-9, 15e-9) / 2.14e9, 1.0, places=9)
        # half of the window at half the step: the frame error is about 3/8 of the warp
        t2 = np.concatenate([np.arange(0, 10e-9, self.H / 2), np.arange(10e-9, 20e-9, self.H)])
        got = rtmeas.seen_frequency(t2, fs, 5e-9, 15e-9) / 2.14e9 - 1
        want = 0.5 * (rtmeas.unwarp(fs, self.H / 2) + rtmeas.unwarp(fs, self.H)) / 2.14e9 - 1
        self.assertAlmostEqual(got, want, delta=2e-5)
        self.assertLess(got, -0.003)
        with self.assertRaises(MeasureError):
            rtmeas.seen_frequency(t, fs, 15e-9, 25e-9)     # outside the record
        with self.assertRaises(MeasureError):
            rtmeas.seen_frequency(t, fs, 5e-9, 5.1e-9)     # too few points


class PeakOfSamples(unittest.TestCase):
    def test_known_peak_both_sides(self):
        f = np.linspace(1.98e9, 2.30e9, 61)
        for fp in (2.1234e9, 2.1711e9):
            a = rlc_amp(f, fp, 10.0)
            self.assertAlmostEqual(rtmeas.peak_of_samples(f, a) / fp, 1.0, delta=2e-5)
            self.assertAlmostEqual(rtmeas.peak_of_samples(f[::-1], a[::-1]) / fp, 1.0, delta=2e-5)

    def test_refused(self):
        f = np.linspace(1.98e9, 2.30e9, 61)
        with self.assertRaises(MeasureError):
            rtmeas.peak_of_samples(f, rlc_amp(f, 2.5e9, 10.0))      # at the end
        with self.assertRaises(MeasureError):
            rtmeas.peak_of_samples(f[:4], rlc_amp(f[:4], 2.0e9, 10.0))
        g = f.copy()
        g[10] += 1e6
        with self.assertRaises(MeasureError):
            rtmeas.peak_of_samples(g, rlc_amp(g, 2.14e9, 10.0))     # not equally spaced
        a = rlc_amp(f, 2.14e9, 10.0)
        a[3] = np.nan
        with self.assertRaises(MeasureError):
            rtmeas.peak_of_samples(f, a)


class CodeFromBits(unittest.TestCase):
    def test_known_codes_both_orders(self):
        v = 1.8
        self.assertEqual(rtmeas.code_from_bits([0, v, 0, 0, v, 0], v), 18)
        self.assertEqual(rtmeas.code_from_bits([v, v, 0, 0, 0, v], v), 49)
        self.assertEqual(rtmeas.code_from_bits([v, 0, 0, 0, v, v], v), 35)   # the same bits reversed
        self.assertEqual(rtmeas.code_from_bits([v, 0, 0, 0, 0, 0], v), 32)   # the MSB first
        self.assertEqual(rtmeas.code_from_bits([0, 0, 0, 0, 0, v], v), 1)
        self.assertEqual(rtmeas.code_from_bits([0.19 * v, 0.81 * v, v, v, v, v], v), 31)

    def test_unknown_bit_refused(self):
        v = 1.8
        for mid in (0.21 * v, 0.5 * v, 0.79 * v):
            with self.assertRaises(MeasureError):
                rtmeas.code_from_bits([v, 0, mid, 0, 0, 0], v)
        # a weighted sum would read four bits at half the supply as 30; bit by bit it is refused
        with self.assertRaises(MeasureError):
            rtmeas.code_from_bits([0, v / 2, v / 2, v / 2, v / 2, 0], v)
        for bad in ([float("nan")], []):
            with self.assertRaises(MeasureError):
                rtmeas.code_from_bits(bad, v)
        with self.assertRaises(MeasureError):
            rtmeas.code_from_bits([v], 0.0)


class ReadWrdataComplex(unittest.TestCase):
    def test_reads_and_rejects(self):
        with tempfile.TemporaryDirectory() as d:
            p = os.path.join(d, "ac.txt")
            with open(p, "w") as f:
                for k in range(6):
                    f.write("%g %g %g\n" % (2e9 + k * 1e7, 1.0 + k, -k))
            fr, (re_, im) = rtmeas.read_wrdata_complex(p)
            self.assertEqual(len(fr), 6)
            self.assertEqual(re_[2], 3.0)
            self.assertEqual(im[2], -2.0)
            with open(p, "w") as f:
                f.write("2e9 1 0 5\n" * 6)
            with self.assertRaises(MeasureError):
                rtmeas.read_wrdata_complex(p)
            with self.assertRaises(MeasureError):
                rtmeas.read_wrdata_complex(os.path.join(d, "none.txt"))


class ToneFit(unittest.TestCase):
    def test_coarse_record_not_read_low(self):
        h = 25e-12
        t = np.arange(0, 20e-9, h)
        for f in (1.98e9, 2.28e9):
            v = 1.8 + 0.2 * np.sin(2 * math.pi * f * t) + 0.03 * np.cos(4 * math.pi * f * t)
            c = rtmeas.tone_fit(t, v, f, 4e-9, 12e-9)
            self.assertAlmostEqual(abs(c), 0.2, delta=2e-5)        # interpolation reads ~1% low
            self.assertAlmostEqual(np.angle(c), -math.pi / 2, delta=1e-3)
            self.assertLess(abs(rtmeas.tone(t, v, f, 4e-9, 12e-9)), 0.1985)
            c2 = rtmeas.tone_fit(t, -v, f, 4e-9, 12e-9)
            self.assertAlmostEqual(np.angle(c2), math.pi / 2, delta=1e-3)
        # a record with uneven steps (a clock edge's short steps among them)
        t2 = np.sort(np.concatenate([t, np.arange(6e-9, 6.3e-9, 1e-12)]))
        t2 = t2[np.concatenate([[True], np.diff(t2) > 1e-13])]
        v2 = 0.1 * np.cos(2 * math.pi * 2.14e9 * t2)
        self.assertAlmostEqual(rtmeas.tone_fit(t2, v2, 2.14e9, 4e-9, 12e-9).real, 0.1, delta=1e-5)

    def test_refused(self):
        t = np.arange(0, 20e-9, 25e-12)
        v = np.sin(2 * math.pi * 2.14e9 * t)
        with self.assertRaises(MeasureError):
            rtmeas.tone_fit(t, v, 2.14e9, 15e-9, 25e-9)
        with self.assertRaises(MeasureError):
            rtmeas.tone_fit(t[::3], v[::3], 2.14e9, 4e-9, 12e-9)   # a step over 1/8 period


class ReadNamed(unittest.TestCase):
    def test_reads_and_rejects(self):
        with tempfile.TemporaryDirectory() as d:
            p = os.path.join(d, "n.txt")
            with open(p, "w") as f:
                f.write("a = 1.5\nt_sw = -2.25e-09\n")
            self.assertEqual(rtmeas.read_named(p, ["a", "t_sw"]), {"a": 1.5, "t_sw": -2.25e-09})
            for text in ("a = 1.5\n", "a = 1.5\na = 2\nt_sw = 1\n", "a = x\nt_sw = 1\n",
                         "a 1.5\nt_sw = 1\n", "a = nan\nt_sw = 1\n"):
                with open(p, "w") as f:
                    f.write(text)
                with self.assertRaises(MeasureError, msg=repr(text)):
                    rtmeas.read_named(p, ["a", "t_sw"])
            with self.assertRaises(MeasureError):
                rtmeas.read_named(os.path.join(d, "none.txt"), ["a"])


if __name__ == "__main__":
    unittest.main()


class OwnIm3(unittest.TestCase):
    """A capacitor C with a cubic term of its own, driven by a voltage that already carries products."""
    F1, F2 = 2.135e9, 2.145e9
    T0, T1 = 10e-9, 210e-9

    def record(self, own_rel, floor_rel, k3_sign=1.0):
        t = np.arange(0, 220e-9, 8e-12)
        w = 2 * math.pi
        a = 0.5
        v = a * np.cos(w * self.F1 * t) + a * np.cos(w * self.F2 * t)
        # products already on the terminal (from the rest of the circuit)
        v = v + a * floor_rel * (np.cos(w * (2 * self.F1 - self.F2) * t + 0.7)
                                 + np.cos(w * (2 * self.F2 - self.F1) * t - 0.3))
        c = 0.4e-12
        # i = C dv/dt + the element's own product current at known amplitude
        dv = np.gradient(v, t)
        i_lin = c * dv
        i_fund = c * w * self.F1 * a
        i_own = k3_sign * own_rel * i_fund * (np.sin(w * (2 * self.F1 - self.F2) * t + 0.2)
                                              + 0.5 * np.sin(w * (2 * self.F2 - self.F1) * t))
        return t, v + 1.8, i_lin + i_own

    def test_known_own_product_under_a_higher_floor(self):
        # own products -60 dBc, products on the terminal at -40 dBc (20 dB above)
        t, v, i = self.record(1e-3, 1e-2)
        own, lin, _ = rtmeas.own_im3(t, v, i, self.F1, self.F2, self.T0, self.T1)
        self.assertAlmostEqual(own, -60.0, delta=0.3)    # a factor of 2 (6 dB) fails
        self.assertAlmostEqual(lin, -40.0, delta=0.3)
        # the plain product at the terminal would read the floor, not the element
        plain, _ = rtmeas.im3(t, v, self.F1, self.F2, self.T0, self.T1)
        self.assertGreater(plain, -41.0)

    def test_sign_of_the_product_does_not_matter(self):
        t, v, i = self.record(1e-3, 1e-2, k3_sign=-1.0)
        own, _, _ = rtmeas.own_im3(t, v, i, self.F1, self.F2, self.T0, self.T1)
        self.assertAlmostEqual(own, -60.0, delta=0.3)

    def test_tones_in_either_order(self):
        t, v, i = self.record(1e-3, 1e-2)
        a = rtmeas.own_im3(t, v, i, self.F1, self.F2, self.T0, self.T1)[0]
        b = rtmeas.own_im3(t, v, i, self.F2, self.F1, self.T0, self.T1)[0]
        self.assertAlmostEqual(a, b, delta=1e-9)

    def test_floor_too_far_above_is_refused(self):
        t, v, i = self.record(1e-5, 1e-2)     # own -100 dBc under a -40 dBc floor: 60 dB
        with self.assertRaises(MeasureError):
            rtmeas.own_im3(t, v, i, self.F1, self.F2, self.T0, self.T1)

    def test_bad_input(self):
        t, v, i = self.record(1e-3, 1e-2)
        with self.assertRaises(MeasureError):
            rtmeas.own_im3(t, v, i[:-1], self.F1, self.F2, self.T0, self.T1)
        with self.assertRaises(MeasureError):
            rtmeas.own_im3(t, v, i, self.F1, self.F2, self.T0, self.T1 - 0.37e-9)   # not coherent
        i2 = i.copy()
        i2[50] = np.inf
        with self.assertRaises(MeasureError):
            rtmeas.own_im3(t, v, i2, self.F1, self.F2, self.T0, self.T1)
        with self.assertRaises(MeasureError):
            rtmeas.own_im3(t, v, 0 * i, self.F1, self.F2, self.T0, self.T1)


class SettleTime(unittest.TestCase):
    """settle_time: a first-order step with a known time constant, a ringing approach from both
    sides, and records that must be refused."""

    def setUp(self):
        self.t = np.arange(0, 2e-6, 1e-9)

    def test_first_order_step(self):
        # 1.8 V reached from 0 with tau 100 ns after a start at 200 ns: |v - 1.8| < 5 mV from
        # 200 ns + tau ln(1.8 / 5 mV) = 788.6 ns
        tau, t0 = 100e-9, 200e-9
        v = np.where(self.t < t0, 0.0, 1.8 * (1 - np.exp(-(self.t - t0) / tau)))
        ts = rtmeas.settle_time(self.t, v, 1.8, 5e-3)
        self.assertAlmostEqual(ts, t0 + tau * math.log(1.8 / 5e-3), delta=2e-9)
        # a band twice as wide settles tau ln 2 earlier (a factor of 2 in the band is seen)
        ts2 = rtmeas.settle_time(self.t, v, 1.8, 10e-3)
        self.assertAlmostEqual(ts - ts2, tau * math.log(2), delta=2e-9)

    def test_last_excursion_counts_from_either_side(self):
        # inside the band early, then an overshoot above, then one below: the last one decides
        v = np.full(self.t.shape, 1.0)
        v[(self.t > 300e-9) & (self.t < 400e-9)] = 1.02
        v[(self.t > 900e-9) & (self.t < 950e-9)] = 0.98
        self.assertAlmostEqual(rtmeas.settle_time(self.t, v, 1.0, 5e-3), 950e-9, delta=1.5e-9)
        w = np.full(self.t.shape, 1.0)
        w[(self.t > 300e-9) & (self.t < 400e-9)] = 0.98
        w[(self.t > 900e-9) & (self.t < 950e-9)] = 1.02
        self.assertAlmostEqual(rtmeas.settle_time(self.t, w, 1.0, 5e-3), 950e-9, delta=1.5e-9)

    def test_always_inside(self):
        v = np.full(self.t.shape, 1.0) + 1e-3 * np.sin(1e7 * self.t)
        self.assertEqual(rtmeas.settle_time(self.t, v, 1.0, 5e-3), self.t[0])

    def test_refused(self):
        v = np.linspace(0, 1.0, self.t.size)           # still ramping at the end
        with self.assertRaises(MeasureError):
            rtmeas.settle_time(self.t, v, 1.5, 5e-3)
        with self.assertRaises(MeasureError):
            rtmeas.settle_time(self.t, v, 1.0, 0.0)     # no band
        with self.assertRaises(MeasureError):
            rtmeas.settle_time(self.t, v[:-1], 1.0, 5e-3)
        bad = np.full(self.t.shape, 1.0)
        bad[10] = np.nan
        with self.assertRaises(MeasureError):
            rtmeas.settle_time(self.t, bad, 1.0, 5e-3)


class ReadNumbers(unittest.TestCase):
    def test_known_and_refused(self):
        with tempfile.TemporaryDirectory() as d:
            p = os.path.join(d, "info.txt")
            with open(p, "w") as f:
                f.write("3.45e-06 1.6e-08 0.045\n")
            self.assertEqual(rtmeas.read_numbers(p, 3), [3.45e-06, 1.6e-08, 0.045])
            with self.assertRaises(MeasureError):
                rtmeas.read_numbers(p, 4)                       # one short
            with open(p, "w") as f:
                f.write("1.0 nan\n")
            with self.assertRaises(MeasureError):
                rtmeas.read_numbers(p, 2)
            with open(p, "w") as f:
                f.write("1.0 abc\n")
            with self.assertRaises(MeasureError):
                rtmeas.read_numbers(p, 2)
            with self.assertRaises(MeasureError):
                rtmeas.read_numbers(os.path.join(d, "none.txt"), 1)
