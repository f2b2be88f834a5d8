"""Tests of benches/cal_post.py on synthetic frequency steps with a known peak and gain."""
import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
POST = os.path.join(HERE, "..", "benches", "cal_post.py")


def write_case(d, f_peak, q=4.65, vt0=0.2, n_out=0.25, a_src=0.045, info=None, t_done=10e-9,
               f0=2.14e9):
    t_sw, t_seg = 100e-9, 16e-9
    t = np.arange(t_sw - 2e-9, t_sw + 7 * t_seg + 1e-12, 10e-12)
    vt = np.zeros_like(t)
    vo = np.zeros_like(t)
    for i, k in enumerate(range(-3, 4)):
        f = f0 * (1 + 0.025 * k)
        amp = vt0 / math.sqrt(1 + q ** 2 * (f / f_peak - f_peak / f) ** 2)
        m = (t >= t_sw + i * t_seg) & (t < t_sw + (i + 1) * t_seg)
        vt[m] = 1.8 + amp * np.sin(2 * math.pi * f * t[m])
        vo[m] = n_out * amp * np.sin(2 * math.pi * f * t[m] + 0.3)
    with open(os.path.join(d, "cal_sweep.txt"), "w") as fh:
        for a, b, c in zip(t, vt, vo):
            fh.write("%.6e %.6e %.6e %.6e\n" % (a, b, a, c))
    with open(os.path.join(d, "cal_sweep_info.txt"), "w") as fh:
        fh.write(info if info is not None else "%g %g %g %g %g\n" % (t_sw, t_seg, a_src, t_done, f0))


def run(d):
    r = subprocess.run([sys.executable, POST, d], capture_output=True, text=True)
    figs = {}
    for line in r.stdout.splitlines():
        if " = " in line and not line.startswith("#"):
            k, v = line.split(" = ")
            figs[k] = float(v)
    return r.returncode, figs, r.stdout


class CalPost(unittest.TestCase):
    def test_known_peak_and_gain(self):
        for fp in (2.11e9, 2.17e9):   # both sides of the carrier
            with tempfile.TemporaryDirectory() as d:
                write_case(d, fp)
                rc, figs, out = run(d)
                self.assertEqual(rc, 0, out)
                self.assertAlmostEqual(figs["peak_ghz"], fp / 1e9, delta=0.002)
                amp0 = 0.2 / math.sqrt(1 + 4.65 ** 2 * (2.14e9 / fp - fp / 2.14e9) ** 2)
                want = 20 * math.log10(2 * 0.25 * amp0 / 0.045)
                self.assertAlmostEqual(figs["gain_db"], want, delta=0.1)  # 2x would be 6 dB

    def test_carrier_from_the_record(self):
        # a carrier off 2.14 GHz (the bank's MSB boundary, make cal-msb): steps and error follow it
        for f0, fp in ((2.05e9, 2.07e9), (2.25e9, 2.22e9)):
            with tempfile.TemporaryDirectory() as d:
                write_case(d, fp, f0=f0)
                rc, figs, out = run(d)
                self.assertEqual(rc, 0, out)
                self.assertAlmostEqual(figs["peak_ghz"], fp / 1e9, delta=0.002)
                self.assertAlmostEqual(figs["peak_err_pct"], 100 * (fp / f0 - 1), delta=0.1)
        with tempfile.TemporaryDirectory() as d:      # a carrier in kHz, not Hz: refused
            write_case(d, 2.14e9, info="100e-9 16e-9 0.045 10e-9 2.14e6\n")
            self.assertNotEqual(run(d)[0], 0)

    def test_missing_and_garbled_inputs_fail(self):
        with tempfile.TemporaryDirectory() as d:
            rc, figs, _ = run(d)
            self.assertNotEqual(rc, 0)
            self.assertNotIn("peak_ghz", figs)
        with tempfile.TemporaryDirectory() as d:
            write_case(d, 2.14e9, info="100e-9 16e-9 0.045 10e-9\n")   # no carrier
            rc, figs, _ = run(d)
            self.assertNotEqual(rc, 0)
            self.assertNotIn("peak_ghz", figs)

    def test_done_too_late_fails(self):
        for t_done in (30e-9, 150e-9):   # 70 ns before the steps, and after them
            with tempfile.TemporaryDirectory() as d:
                write_case(d, 2.14e9, t_done=t_done)
                rc, figs, _ = run(d)
                self.assertNotEqual(rc, 0)
                self.assertNotIn("peak_ghz", figs)

    def test_peak_outside_the_steps_fails(self):
        with tempfile.TemporaryDirectory() as d:
            write_case(d, 2.6e9)
            rc, figs, _ = run(d)
            self.assertNotEqual(rc, 0)


if __name__ == "__main__":
    unittest.main()
