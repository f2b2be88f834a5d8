"""Tests of the Python model (model/rtmodel.py): known answers, worst picks in both orders, and
missing or garbled input, which must fail."""
import math
import os
import sys
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import rtmodel  # noqa: E402
from rtmodel import ModelError  # noqa: E402

F0 = 2.14e9
L = 2e-9
C_RES = 1.0 / ((2 * math.pi * F0) ** 2 * L)     # 2.766 pF resonates at 2.14 GHz with 2 nH
CODES = [0, 8, 16, 24, 32, 40, 48, 56, 63]
C_B = 20e-15                                     # a bank LSB
C_F = 1.6 * C_B / 63                             # the fine range: 1.6 bank LSBs over 63 codes


def linear_tank(c_fix, byp=0.0, g=1 / 130.0):
    """A tank with a linear bank and a linear fine C-V (VB 1.8 V + 7 mV a code)."""
    c_ref = [c_fix + 32 * C_B + C_F * f for f in CODES]
    return rtmodel.Tank(L, CODES, [1.8 + 0.007 * f for f in CODES], c_ref, [g] * len(CODES),
                        [C_B * 2 ** i for i in range(6)], [0.0] * 6, [byp] * len(CODES))


def ideal_decision(offset=0.0, rho=0.0):
    return rtmodel.Decision([0.0, 1.0], [0.5, 1.5], [0.0, 2.0], [0.0, 0.0], offset, rho)


def amp_fn(tank, i_drv=1.5e-3):
    return lambda b, f, dc: i_drv * tank.z_abs(F0, tank.c(b, f) + dc, tank.g(b, f))


class TestTank(unittest.TestCase):
    def test_lc_resonance(self):
        # f = 1 / (2 pi sqrt(L C)): 2 nH and 2.766 pF give 2.14 GHz; 4 x C halves it
        self.assertAlmostEqual(rtmodel.resonance_hz(L, C_RES) / F0, 1.0, places=12)
        self.assertAlmostEqual(rtmodel.resonance_hz(L, 4 * C_RES) / F0, 0.5, places=12)
        self.assertAlmostEqual(rtmodel.resonance_hz(2e-9, 1e-12), 3.5588e9, delta=1e5)

    def test_fit_tank_recovers_l_c_g(self):
        f = F0 * np.linspace(0.925, 1.075, 31)
        w = 2 * np.pi * f
        ys = {}
        truth = {"a": (2.5e-12, 1 / 120.0, 2e-12), "b": (3.1e-12, 1 / 90.0, -1e-12)}
        for s, (c, g, gs) in truth.items():
            ys[s] = g + gs * (f - F0) + 1j * (w * c - 1 / (w * 1.9e-9))
        l_h, caps, gs, gsl, f_mid, resid = rtmodel.fit_tank(f, ys)
        self.assertAlmostEqual(l_h / 1.9e-9, 1.0, places=9)
        self.assertAlmostEqual(f_mid / F0, 1.0, places=12)
        for s, (c, g, slope) in truth.items():
            self.assertAlmostEqual(caps[s] / c, 1.0, places=9)
            self.assertAlmostEqual(gs[s] / g, 1.0, places=9)
            self.assertAlmostEqual(gsl[s] / slope, 1.0, places=6)
        self.assertLess(resid, 1e-9)

    def test_decomposition(self):
        t = linear_tank(1.2e-12, byp=-5e-15)
        self.assertAlmostEqual(t.c_fix(), 1.2e-12, places=20)
        self.assertAlmostEqual(t.c(0, 0) - t.c_fix(), 0.0, places=20)
        self.assertAlmostEqual(t.c(5, 0) - t.c(0, 0), 5 * C_B, places=20)
        self.assertAlmostEqual(t.c(0, 63) - t.c(0, 0), 63 * C_F, places=20)
        # after calibration (bypass off) the chain carries its bypass difference
        self.assertAlmostEqual(t.c(7, 20, bypass=False) - t.c(7, 20), -5e-15, places=20)
        self.assertAlmostEqual(t.vb_of(10), 1.87, places=12)

    def test_conductance_slope(self):
        t = rtmodel.Tank(L, CODES, [1.8 + 0.007 * f for f in CODES], [2e-12] * 9, [0.01] * 9,
                         [1e-15] * 6, [1e-4] * 6, [0.0] * 9, byp_dg=[2e-4] * 9, g_slope=[1e-12] * 9,
                         bank_dgs=[0.0] * 6, byp_dgs=[0.0] * 9, f_ref=F0)
        self.assertAlmostEqual(t.g(32, 5), 0.01, places=15)
        self.assertAlmostEqual(t.g(33, 5, bypass=False, freq=F0 + 1e8), 0.01 + 1e-4 + 2e-4 + 1e-4, places=12)
        # the response peaks at the LC resonance when G is flat
        flat = linear_tank(1.0e-12)
        fr = flat.f_res(20, 20, bypass=True)
        self.assertGreater(flat.response(20, 20, fr, True), flat.response(20, 20, fr * 1.001, True))
        self.assertGreater(flat.response(20, 20, fr, True), flat.response(20, 20, fr * 0.999, True))


class TestSearch(unittest.TestCase):
    def test_lands_on_known_codes(self):
        # the carrier resonates exactly at (24, 30): the coarse phase (fine parked at 32) must
        # land on bank 24 and the fine phase (32 -16 +8 +4 +2) on 30
        c_fix = C_RES - 24 * C_B - 30 * C_F
        t = linear_tank(c_fix)
        b, f, fail, trace = rtmodel.search(amp_fn(t), ideal_decision())
        self.assertEqual((b, f, fail), (24, 30, False))
        self.assertEqual(len(trace), 11)
        self.assertEqual(trace[0][:2], ((15, 32), (48, 32)))       # the first pair: 31.5 -+ 16.5
        self.assertEqual(trace[7][:2], ((18, 32), (30, 32)))       # first fine pair: b -+ 6
        self.assertAlmostEqual(t.f_res(b, f, bypass=True) / F0, 1.0, places=9)

    def test_other_side(self):
        # the same with the carrier at (40, 34): up both times
        t = linear_tank(C_RES - 40 * C_B - 34 * C_F)
        b, f, fail, _ = rtmodel.search(amp_fn(t), ideal_decision())
        self.assertEqual((b, f, fail), (40, 34, False))

    def test_clamps_and_cal_fail(self):
        # a carrier below every code's resonance (too little C) ends on the upper clamp with
        # cal_fail; above every code's, on the lower clamp
        t = linear_tank(C_RES - 24 * C_B - 30 * C_F - 80 * C_B)
        b, f, fail, _ = rtmodel.search(amp_fn(t), ideal_decision())
        self.assertEqual((b, fail), (rtmodel.BHI, True))
        t = linear_tank(C_RES - 24 * C_B - 30 * C_F + 80 * C_B)
        b, f, fail, _ = rtmodel.search(amp_fn(t), ideal_decision())
        self.assertEqual((b, fail), (rtmodel.BLO, True))

    def test_offset_moves_the_decision_by_its_sign(self):
        # a large positive offset makes every cmp 0: every step goes down; negative: up
        t = linear_tank(C_RES - 24 * C_B - 30 * C_F)
        b, f, _, tr = rtmodel.search(amp_fn(t), ideal_decision(offset=1.0))
        self.assertTrue(all(c == 0 for _, _, c in tr))
        self.assertEqual((b, f), (rtmodel.BLO, 2))
        b, f, _, tr = rtmodel.search(amp_fn(t), ideal_decision(offset=-1.0))
        self.assertTrue(all(c == 1 for _, _, c in tr))
        self.assertEqual((b, f), (rtmodel.BHI, 62))

    def test_residue_enters(self):
        # a residue of the previous fine code adds its share of the step to a member
        t = linear_tank(C_RES - 24 * C_B - 30 * C_F)
        seen = []

        def amp(b, f, dc):
            seen.append(dc)
            return amp_fn(t)(b, f, dc)

        rtmodel.search(amp, ideal_decision(rho=0.25), lambda f: t.c_chain(f))
        # the first fine trial loads f = 32 after the coarse phase's 32 (no residue); the second
        # loads 16 after 32: rho x (C(32) - C(16)) = 0.25 x 16 C_F
        self.assertTrue(any(abs(x - 0.25 * 16 * C_F) < 1e-25 for x in seen))
        self.assertTrue(all(x == 0 for x in seen[:14]))     # the coarse phase: the fine code stays


    def test_every_bank_code_reached(self):
        # with an ideal comparator the coarse phase ends on the code nearest the balance: a
        # carrier at each bank code b (fine parked) ends the coarse phase on b, odd codes too
        for bc in range(rtmodel.BLO + 1, rtmodel.BHI):
            t = linear_tank(C_RES - bc * C_B - 32 * C_F)
            _, _, _, tr = rtmodel.search(amp_fn(t), ideal_decision())
            self.assertEqual(tr[7][0][0] + rtmodel.DB, bc, "carrier at bank %d" % bc)

    def test_coarse_ends_either_side_of_a_half_code(self):
        # balance at 20.4 ends on 20, at 20.6 on 21 (unequal in both orders)
        for frac, want in ((20.4, 20), (20.6, 21)):
            t = linear_tank(C_RES - frac * C_B - 32 * C_F)
            _, _, _, tr = rtmodel.search(amp_fn(t), ideal_decision())
            self.assertEqual(tr[7][0][0] + rtmodel.DB, want)


class TestDecision(unittest.TestCase):
    def test_pedestal_and_offset(self):
        # VDET = amplitude + 0.5 V; a held pedestal of +2 mV needs the live side 2 mV higher
        d = rtmodel.Decision([0.0, 1.0], [0.5, 1.5], [0.0, 2.0], [0.002, 0.002], 0.0, 0.0)
        self.assertEqual(d.cmp(0.2, 0.2019), 0)
        self.assertEqual(d.cmp(0.2, 0.2021), 1)
        d = rtmodel.Decision([0.0, 1.0], [0.5, 1.5], [0.0, 2.0], [0.0, 0.0], -0.003, 0.0)
        self.assertEqual(d.cmp(0.2, 0.1971), 1)
        self.assertEqual(d.cmp(0.2, 0.1969), 0)

    def test_vdet_beyond_table(self):
        d = rtmodel.Decision([0.1, 0.2, 0.3], [1.0, 1.1, 1.3], [0.0, 2.0], [0.0, 0.0], 0.0, 0.0)
        self.assertAlmostEqual(d.vdet_of(0.05), 0.95)
        self.assertAlmostEqual(d.vdet_of(0.35), 1.4)


class TestIm3(unittest.TestCase):
    def dev(self, k=0.1, a=0.0):
        v = np.linspace(-1.5, 1.5, 301)
        return rtmodel.Varactor(v, 1e-12 * (1 + a * v + k * v ** 2))

    def test_known_single(self):
        # C = C0 (1 + k v^2): Q = C0 (v + k v^3 / 3); two tones of a: IM3 = k a^2 / 4
        d = self.dev()
        got = rtmodel.im3_dbc(lambda v: d.charge(v) - d.charge(0.0), 0.1)
        self.assertAlmostEqual(got, 20 * math.log10(0.1 * 0.01 / 4), delta=0.05)
        got = rtmodel.im3_dbc(lambda v: d.charge(v) - d.charge(0.0), 0.2)
        self.assertAlmostEqual(got, 20 * math.log10(0.1 * 0.04 / 4), delta=0.05)

    def test_chain_falls_by_n_squared(self):
        # a chain of N devices is the pair at 2/N of the swing: IM3 falls by 40 log10(N/2)
        d = self.dev(k=0.1, a=0.05)
        pair = rtmodel.im3_dbc(lambda v: rtmodel.chain_charge(d, 0.0, 2, v), 0.05)
        for n in (4, 8):
            chain = rtmodel.im3_dbc(lambda v: rtmodel.chain_charge(d, 0.0, n, v), 0.05)
            self.assertAlmostEqual(pair - chain, 40 * math.log10(n / 2), delta=0.2)

    def test_pair_cancels_even_order(self):
        # an anti-series pair of equal devices is odd in the voltage, whatever the C-V's slope;
        # a single device with a sloped C-V is not
        d = self.dev(k=0.05, a=0.2)
        v = np.array([0.05, 0.2, 0.4])
        q = rtmodel.chain_charge(d, 0.0, 2, np.concatenate((v, -v)))
        np.testing.assert_allclose(q[:3], -q[3:], rtol=1e-9)
        self.assertGreater(abs(d.charge(0.4) + d.charge(-0.4) - 2 * d.charge(0.0)), 1e-15)

    def test_worse_product_both_orders(self):
        m = 32
        th = 2 * np.pi * np.arange(m) / m
        t1, t2 = np.meshgrid(th, th, indexing="ij")
        base = np.cos(t1) + np.cos(t2)
        lo = 0.01 * np.cos(2 * t1 - t2)          # -40 dBc at 2 w1 - w2
        hi = 0.001 * np.cos(2 * t2 - t1)         # -60 dBc at 2 w2 - w1
        self.assertAlmostEqual(rtmodel.im3_of_grid(base + lo + hi), -40.0, places=6)
        lo = 0.001 * np.cos(2 * t1 - t2)
        hi = 0.01 * np.cos(2 * t2 - t1)
        self.assertAlmostEqual(rtmodel.im3_of_grid(base + lo + hi), -40.0, places=6)


class TestGarbled(unittest.TestCase):
    def test_tank_inputs(self):
        good = dict(l_h=L, codes=CODES, vb=[1.8 + 0.007 * f for f in CODES], c_ref=[2e-12] * 9,
                    g_ref=[0.01] * 9, bank_dc=[1e-15] * 6, bank_dg=[0.0] * 6, byp_dc=[0.0] * 9)
        rtmodel.Tank(**good)
        for key, bad in (("vb", [1.8] * 9), ("c_ref", [2e-12] * 8), ("bank_dc", [1e-15] * 5),
                         ("codes", [0, 8, 16]), ("l_h", -1.0), ("g_ref", [float("nan")] * 9)):
            with self.assertRaises(ModelError, msg=key):
                rtmodel.Tank(**dict(good, **{key: bad}))
        t = rtmodel.Tank(**good)
        for code in (-1, 64, 3.5):
            with self.assertRaises(ModelError):
                t.c(code, 0)

    def test_fit_tank_garbled(self):
        f = F0 * np.linspace(0.925, 1.075, 31)
        w = 2 * np.pi * f
        y = 0.01 + 1j * (w * 2.7e-12 - 1 / (w * 2e-9))
        with self.assertRaises(ModelError):
            rtmodel.fit_tank(f, {})
        with self.assertRaises(ModelError):
            rtmodel.fit_tank(f, {"a": y[:-1]})
        with self.assertRaises(ModelError):
            rtmodel.fit_tank(f[:2], {"a": y[:2]})
        bad = y.copy()
        bad[3] = np.nan
        with self.assertRaises(ModelError):
            rtmodel.fit_tank(f, {"a": bad})
        with self.assertRaises(ModelError):               # a capacitor alone has no inductance
            rtmodel.fit_tank(f, {"a": 0.01 + 1j * w * 2.7e-12})
        with self.assertRaises(ModelError):               # no loss: not a tank
            rtmodel.fit_tank(f, {"a": 1j * (w * 2.7e-12 - 1 / (w * 2e-9))})

    def test_decision_garbled(self):
        with self.assertRaises(ModelError):
            rtmodel.Decision([0.1, 0.2], [1.1, 1.0], [0.0], [0.0], 0.0, 0.0)   # VDET falls
        with self.assertRaises(ModelError):
            rtmodel.Decision([0.1], [1.0], [0.0], [0.0], 0.0, 0.0)
        with self.assertRaises(ModelError):
            rtmodel.Decision([0.1, 0.2], [1.0, 1.1], [0.0], [0.0], 0.0, 1.5)   # residue >= 1
        with self.assertRaises(ModelError):
            rtmodel.Decision([0.1, 0.2], [1.0, 1.1], [0.0], [0.0], float("nan"), 0.0)

    def test_varactor_garbled(self):
        with self.assertRaises(ModelError):
            rtmodel.Varactor([0, 1, 1, 2], [1e-12] * 4)
        with self.assertRaises(ModelError):
            rtmodel.Varactor([0, 1, 2, 3], [1e-12, -1e-12, 1e-12, 1e-12])
        d = rtmodel.Varactor(np.linspace(-0.5, 0.5, 11), [1e-12] * 11)
        with self.assertRaises(ModelError):
            d.charge(0.7)
        with self.assertRaises(ModelError):
            rtmodel.chain_charge(d, 0.0, 3, [0.1])
        with self.assertRaises(ModelError):
            rtmodel.chain_charge(d, 0.0, 2, [5.0])       # beyond what the C-V table holds
        with self.assertRaises(ModelError):
            rtmodel.im3_dbc(lambda v: 1e-12 * v, 0.1)    # a linear element has no product
        with self.assertRaises(ModelError):
            rtmodel.im3_of_grid(np.ones((8, 8)))


if __name__ == "__main__":
    unittest.main()


class TestBenchWhole(unittest.TestCase):
    """model/bench.py's reading of the whole run: the peak in the product's frame, codes bit by bit."""

    def setUp(self):
        import bench
        self.bench = bench

    def write(self, d, f_peak, warp=True, bad_bit=False, f0=2.14e9, h=25e-12):
        import math
        sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
        import rtmeas
        t_sw, t_seg, vdd = 100e-9, 16e-9, 1.8
        want = [f0 * (1 + 0.025 * k) for k in range(-3, 4)]
        tones = [rtmeas.prewarp(f, h) if warp else f for f in want]
        t = np.arange(t_sw - 2e-9, t_sw + 7 * t_seg + 1e-12, h)
        vt = np.full_like(t, 1.8)
        for i, fs in enumerate(tones):
            fr = rtmeas.unwarp(fs, h)
            amp = 0.2 / math.sqrt(1 + 25 * (fr / f_peak - f_peak / fr) ** 2)
            m = (t >= t_sw + i * t_seg) & (t < t_sw + (i + 1) * t_seg)
            vt[m] += amp * np.sin(2 * math.pi * fs * t[m])
        with open(os.path.join(d, "whole_sweep.txt"), "w") as f:
            for a, b in zip(t, vt):
                f.write("%.9e %.6e %.9e 0\n" % (a, b, a))
        vals = [t_sw, t_seg, 0.045, 10e-9, f0, 5e-9, h, rtmeas.prewarp(f0, h) if warp else f0] + tones + [vdd]
        with open(os.path.join(d, "whole_info.txt"), "w") as f:
            f.write("".join("%s = %.12e\n" % kv for kv in zip(self.bench.WHOLE_INFO, vals)))
        one = [0, vdd, 0, 0, vdd, 0]            # 18
        fine = [vdd, 0, vdd, vdd, vdd, 0]       # 46
        with open(os.path.join(d, "whole_final.txt"), "w") as f:
            f.write(" ".join("%g" % x for x in one + fine + [0]) + "\n")
        with open(os.path.join(d, "whole_trials.txt"), "w") as f:
            for k in range(1, 12):
                a = list(one)
                if bad_bit and k == 5:
                    a[2] = 0.5 * vdd
                f.write("trial %d %s %s 1.8 %.3f\n" % (k, " ".join("%g" % x for x in a + fine),
                                                      " ".join("%g" % x for x in fine + one), 0.25 * k))

    def test_known_peak_and_codes(self):
        import tempfile
        for fp in (2.12e9, 2.165e9):
            with tempfile.TemporaryDirectory() as d:
                self.write(d, fp)
                peak, peak_sim, ferr, h, done_ns, codes, trials, seen, amps = self.bench.whole_peak(d)
                self.assertAlmostEqual(peak / fp, 1.0, delta=5e-5)     # product's frame
                self.assertAlmostEqual(peak_sim / peak - 1, -0.0093, delta=5e-4)
                self.assertEqual(codes, (18, 46, 0))
                self.assertEqual(trials[0][1:4], ((18, 46), (46, 18), 1))
                self.assertAlmostEqual(done_ns, 5.0)

    def test_refused(self):
        import tempfile
        for kw in (dict(warp=False), dict(bad_bit=True)):
            with tempfile.TemporaryDirectory() as d:
                self.write(d, 2.14e9, **kw)
                with self.assertRaises(self.bench.BenchError, msg=repr(kw)):
                    self.bench.whole_peak(d)
