"""Tests of tools/integration_check.py: the pole mappings' known answers, the simulated ring
against them, the bench's method and step read both ways, inputs it must refuse, and the cal
bench's own integration within its budget."""
import io
import math
import os
import sys
import unittest
from contextlib import redirect_stdout

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import integration_check as ic  # noqa: E402

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
# the budget the cal bench's integration may take of the 2% peak limit (the error budget in the
# failure notes): trapezoidal at 25 ps warps 0.92%
CAL_WARP_BUDGET_PCT = 1.0


class PoleMapping(unittest.TestCase):
    def test_trap_undamped_known_answer(self):
        # trapezoidal on an undamped tank: f_num = atan(pi f h) / (pi h)
        h = 25e-12
        want = 100 * (math.atan(math.pi * ic.F0 * h) / (math.pi * h) / ic.F0 - 1)
        got = ic.theory_warp_pct("trap", h, q=1e9)
        self.assertAlmostEqual(got, want, places=4)
        self.assertAlmostEqual(got, -0.924, places=2)

    def test_gear_warps_more_than_trap_and_both_low(self):
        for h in (10e-12, 25e-12):
            g, t = ic.theory_warp_pct("gear", h), ic.theory_warp_pct("trap", h)
            self.assertLess(g, t)
            self.assertLess(t, 0)
        # second order in the step: halving it quarters the warp (within 5%)
        r = ic.theory_warp_pct("trap", 25e-12) / ic.theory_warp_pct("trap", 12.5e-12)
        self.assertAlmostEqual(r, 4.0, delta=0.2)

    def test_unknown_method_refused(self):
        with self.assertRaises(ic.CheckError):
            ic.theory_warp_pct("euler", 25e-12)


class Ring(unittest.TestCase):
    def test_simulated_ring_matches_theory(self):
        for method, h in (("trap", 25e-12), ("gear", 25e-12), ("trap", 12.5e-12)):
            f = ic.simulate_ring(method, h)
            warp = 100 * (f / (ic.exact_pole().imag / (2 * math.pi)) - 1)
            self.assertAlmostEqual(warp, ic.theory_warp_pct(method, h), delta=0.02,
                                   msg="%s %g" % (method, h))

    def test_ring_log_refused(self):
        for text in ("", "ring_hz = \n", "ring_hz = abc\n", "ring_hz = 2.1e9\nring_hz = 2.1e9\n",
                     "ring_hz = 9e9\n"):
            with self.assertRaises(ic.CheckError, msg=repr(text)):
                ic.ring_frequency(text)
        self.assertAlmostEqual(ic.ring_frequency("x\nring_hz = 2.13e9\n"), 2.13e9)


class BenchReading(unittest.TestCase):
    def test_method_and_step(self):
        self.assertEqual(ic.bench_integration(".options method=gear klu\ntran 25p 3u 0 10p uic\n"),
                         ("gear", 10e-12))
        self.assertEqual(ic.bench_integration(".options klu\n tran 12.5p 3u\n"),
                         ("trap", 12.5e-12))
        m, h = ic.bench_integration(".OPTIONS METHOD=TRAP\n.control\ntran 25p 1u 0 25p uic\n.endc\n")
        self.assertEqual((m, round(h * 1e12, 6)), ("trap", 25.0))

    def test_refused(self):
        for text in ("* no transient\n", ".options method=gear\n.options method=trap\ntran 1p 1n\n",
                     "tran 25p 1u\ntran 10p 1u\n", ".options method=euler\ntran 1p 1n\n",
                     "tran 25x 1u\n", "tran 1u 1m\n", "tran\n"):
            with self.assertRaises(ic.CheckError, msg=repr(text)):
                ic.bench_integration(text)

    def test_main_missing_file_fails(self):
        out = io.StringIO()
        with redirect_stdout(out):
            rc = ic.main(["integration_check", os.path.join(ROOT, "tests", "cases", "nofile.sp")])
        self.assertEqual(rc, 1)
        self.assertIn("error", out.getvalue())


class StepThroughParams(unittest.TestCase):
    def test_step_from_csparam(self):
        text = (".param h_tr = 25p\n.csparam hstep = {h_tr}\n.options method=trap\n"
                ".control\ntran $&hstep $&tmax 0 $&hstep\n.endc\n")
        m, h = ic.bench_integration(text)
        self.assertEqual((m, round(h * 1e12, 6)), ("trap", 25.0))
        for bad in (text.replace(".csparam hstep = {h_tr}\n", ""),
                    text.replace(".param h_tr = 25p\n", ""),
                    text + ".param h_tr = 12.5p\n"):
            with self.assertRaises(ic.CheckError):
                ic.bench_integration(bad)


class Frame(unittest.TestCase):
    def test_prewarp_removes_the_warp_in_ngspice(self):
        # the steps' tones pre-warped: the driven tanks peak where the tank does
        self.assertLess(abs(ic.simulate_frame("trap", 25e-12)), 0.01)
        # not pre-warped: the fit sees the warp (about -0.93% at 25 ps), so the check can fail
        self.assertAlmostEqual(ic.simulate_frame("trap", 25e-12, prewarp=False), -0.93, delta=0.05)
        with self.assertRaises(ic.CheckError):
            ic.simulate_frame("gear", 25e-12)


class CalBench(unittest.TestCase):
    def test_cal_integration_within_budget(self):
        # the step on the tone is the bench's (its stimulus file's) maximum step; the warp that
        # the pre-warp removes for the tone is still the warp of the tone's harmonics and of every
        # nonlinear part, held under its budget
        method, h = ic.bench_integration(ic.read_bench(os.path.join(ROOT, "benches", "cal.sp")))
        self.assertEqual((method, round(h * 1e12, 6)), ("trap", 25.0))
        f = ic.simulate_ring(method, h)
        warp = 100 * (f / (ic.exact_pole().imag / (2 * math.pi)) - 1)
        self.assertLess(abs(warp), CAL_WARP_BUDGET_PCT,
                        "the cal bench's %s at %g ps warps the tank %.2f%%" % (method, h * 1e12, warp))
        self.assertLess(abs(ic.simulate_frame(method, h)), 0.01)

    def test_model_whole_run_has_the_same_integration(self):
        a = ic.bench_integration(ic.read_bench(os.path.join(ROOT, "benches", "cal.sp")))
        b = ic.bench_integration(ic.read_bench(os.path.join(ROOT, "model", "decks", "whole.sp")))
        self.assertEqual(a, b)


if __name__ == "__main__":
    unittest.main()
