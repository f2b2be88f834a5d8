"""Tests of model/oracle.py: known answers on the linear stand-in tank (equally lossy pair
members, so a pair sees the resonance's own code), a lossier second member moving the balance the
right way, the band scaling with the threshold, the verdicts on final codes (a factor of 2 in the
few codes, a swapped flag, unknown codes), and bad input refused."""
import math
import os
import sys
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import oracle  # noqa: E402
import rtmodel  # noqa: E402
from rtmodel import ModelError  # noqa: E402

RECORD = os.path.join(HERE, "cases", "params_linear_tank.json")


def carrier_at(tank, b, f):
    return rtmodel.resonance_hz(tank.l_h, rtmodel.c_between(tank, b, f))


class Crossing(unittest.TestCase):
    def test_known_answers(self):
        x = np.arange(64, dtype=float)
        d = 10.0 - x
        self.assertAlmostEqual(oracle._crossing(d, x, 3.5), 6.5)
        self.assertAlmostEqual(oracle._crossing(d, x, 11.0), -1.0)     # past code 0
        self.assertAlmostEqual(oracle._crossing(d, x, -60.0), 70.0)    # past code 63
        # the first fall is taken, and x is read where it is given
        d2 = np.array([3.0, 1.0, 2.0, 0.5, -1.0])
        self.assertAlmostEqual(oracle._crossing(d2, np.array([0, 10, 20, 30, 40.0]), 0.0), 30 + 10 / 3)
        # a rising row has no fall, inside it or past its ends
        self.assertIsNone(oracle._crossing(x - 10.0, x, 0.0))
        self.assertIsNone(oracle._crossing(x - 10.0, x, 100.0))


class Carrier(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.p = rtmodel.load_params(RECORD)
        cls.t, cls.dec = cls.p["tank"], cls.p["decision"]
        cls.drive = cls.p["a_cal_v"] * cls.p["i_drv_a_per_v"]

    def carrier(self, fc):
        return oracle.Carrier(self.t, self.dec, self.drive, fc)

    def test_best_and_position(self):
        c = self.carrier(carrier_at(self.t, 24, 30))
        self.assertEqual(c.best(), (24, 30))
        self.assertEqual(c.balance(), (24, 30))
        for p in (6.7, 20.25, 47.5, 56.3):
            self.assertAlmostEqual(self.carrier(carrier_at(self.t, p, 32)).position(), p, places=3)
        # more capacitance, a lower carrier: the position rises
        self.assertGreater(self.carrier(carrier_at(self.t, 40, 32)).position(),
                           self.carrier(carrier_at(self.t, 39, 32)).position())
        # past the pairs' span, on the end step's line
        self.assertAlmostEqual(self.carrier(carrier_at(self.t, 3.0, 32)).position(), 3.0, delta=0.3)
        self.assertAlmostEqual(self.carrier(carrier_at(self.t, 60.0, 32)).position(), 60.0, delta=0.3)

    def test_lossier_second_member(self):
        # members above the state lossier (G rising with the bank code): the second member's
        # amplitude falls, so the pair balances with less capacitance: the position falls below
        # the resonance's code and pair_bias is positive (the tank left high)
        t = self.t
        lossy = rtmodel.Tank(t.l_h, t.codes, t.vb, t.c_ref, t.g_ref, t.bank_dc,
                             [2e-5 * 2 ** i for i in range(6)], t.byp_dc)
        c = oracle.Carrier(lossy, self.dec, self.drive, carrier_at(lossy, 30.5, 32))
        self.assertLess(c.position(), 30.5 - 0.05)
        fails, figs = oracle.judge(lossy, self.dec, self.drive, carrier_at(lossy, 30.5, 32), 0.0,
                                   "30", "60", "0")
        self.assertGreater(figs["pair_bias_pct"], 0)

    def test_band_scales_with_the_threshold(self):
        fc = carrier_at(self.t, 30.4, 32)
        bands = []
        for off in (1e-3, 2e-3, -2e-3):
            _, figs = oracle.judge(self.t, self.dec, self.drive, fc, off - self._ped(fc), "30", "40", "0")
            bands.append(figs["band_codes"])
        self.assertAlmostEqual(bands[1] / bands[0], 2.0, delta=0.05)
        self.assertAlmostEqual(bands[2] / bands[1], 1.0, delta=0.05)
        self.assertGreater(bands[0], 0.5)

    def _ped(self, fc):
        # the pedestal at the balanced level, so that offset - pedestal leaves the threshold given
        c = self.carrier(fc)
        b, f = c.balance()
        return c.threshold(b, f, 0.0)

    def test_bad_carrier(self):
        for fc in (0.0, -1.0, float("nan"), float("inf")):
            with self.subTest(fc):
                with self.assertRaises(ModelError):
                    self.carrier(fc)


class Judge(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.p = rtmodel.load_params(RECORD)
        cls.t, cls.dec = cls.p["tank"], cls.p["decision"]
        cls.drive = cls.p["a_cal_v"] * cls.p["i_drv_a_per_v"]
        cls.fc = carrier_at(cls.t, 30, 40.5)          # the balance at bank 30, fine 40.5

    def verdict(self, b, f, flag, fc=None, off=None):
        return oracle.judge(self.t, self.dec, self.drive, self.fc if fc is None else fc,
                            -self._thr() if off is None else off, b, f, flag)

    def _thr(self):
        c = oracle.Carrier(self.t, self.dec, self.drive, self.fc)
        return c.threshold(30, 40, 0.0)

    def test_few_codes(self):
        # an ideal comparator (threshold 0): 40 and 41 pass, FEW_FINE codes either side pass,
        # twice that fails, on both sides
        for f, ok in ((40, True), (41, True), (40 - oracle.FEW_FINE + 1, True), (41 + oracle.FEW_FINE - 1, True),
                      (40 - 2 * oracle.FEW_FINE, False), (41 + 2 * oracle.FEW_FINE, False)):
            with self.subTest(f):
                fails, figs = self.verdict("30", str(f), "0")
                self.assertEqual(fails == [], ok, fails)
                self.assertAlmostEqual(figs["err_codes"], abs(f - 40.5), delta=0.01)
                self.assertLess(figs["band_codes"], 1e-6)

    def test_flag(self):
        self.assertEqual(self.verdict("30", "40", "0")[0], [])
        self.assertIn("and cal_fail", self.verdict("30", "40", "1")[0][0])
        # outside the range on either side: the flag must rise; low or high
        for p in (4.0, 60.0):
            fc = carrier_at(self.t, p, 32)
            self.assertEqual(self.verdict("6", "2", "1", fc=fc)[0], [])
            fails = self.verdict("6", "2", "0", fc=fc)[0]
            self.assertEqual(len(fails), 1)
            self.assertIn("no cal_fail", fails[0])
        # at an edge, within the band: not judged either way
        fc = carrier_at(self.t, 6.5, 32)
        big = 5e-3
        self.assertEqual(self.verdict("6", "2", "0", fc=fc, off=big)[0], [])
        self.assertEqual(self.verdict("6", "2", "1", fc=fc, off=big)[0], [])

    def test_unknown_or_garbled_codes(self):
        for b, f, flag in (("x", "40", "0"), ("30", "4X", "0"), ("30", "40", "z"), ("64", "40", "0"),
                           ("30", "-1", "0"), ("30", "40", "2")):
            with self.subTest((b, f, flag)):
                fails, _ = self.verdict(b, f, flag)
                self.assertEqual(len(fails), 1, fails)
                self.assertIn("unknown", fails[0])

    def test_final_bank_that_cannot_balance(self):
        # two bank codes off: its balance lies far outside its fine range
        fails, _ = self.verdict("32", "40", "0")
        self.assertTrue(any("outside its range" in m for m in fails), fails)


if __name__ == "__main__":
    unittest.main()
