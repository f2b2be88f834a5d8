"""Tests of benches/cal_post.py on synthetic records with a known peak, gain, frame, codes and .ac.

A synthetic record is what the trapezoidal rule at step h gives a tone fs: the continuous
tank's response at unwarp(fs, h), sampled at the record's own steps."""
import math
import os
import re
import subprocess
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
POST = os.path.join(HERE, "..", "benches", "cal_post.py")
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import rtmeas  # noqa: E402

H = 25e-12
VDD = 1.8


def rlc(f, f_peak, q, r):
    return r / math.sqrt(1 + q ** 2 * (f / f_peak - f_peak / f) ** 2)


def write_case(d, f_peak, q=4.65, vt0=0.2, n_out=0.25, a_src=0.045, info=None, t_done=10e-9,
               f0=2.14e9, h_deck=H, h_rec=H, warp="atan", bits=None, f_ac=None, ac=True, codes=True,
               ac_op=(1.234567, -4.5e-3)):
    """warp: how the deck applied the tones (atan: pre-warped, none: at f, tan: the wrong way);
    h_deck: the step the deck pre-warped for; h_rec: the step of the record."""
    t_sw, t_seg = 100e-9, 16e-9

    def applied(f):
        if warp == "atan":
            return rtmeas.prewarp(f, h_deck)
        if warp == "tan":
            return rtmeas.unwarp(f, h_deck)
        return f
    f_cal = applied(f0)
    tones = [applied(f0 * (1 + 0.025 * k)) for k in range(-3, 4)]
    t = np.arange(t_sw - 2e-9, t_sw + 7 * t_seg + 1e-12, h_rec)
    vt = np.full_like(t, 1.8)
    vo = np.zeros_like(t)
    for i, fs in enumerate(tones):
        seen = rtmeas.unwarp(fs, h_rec)       # where the discrete circuit answers
        amp = rlc(seen, f_peak, q, vt0)
        m = (t >= t_sw + i * t_seg) & (t < t_sw + (i + 1) * t_seg)
        vt[m] = 1.8 + amp * np.sin(2 * math.pi * fs * t[m])
        vo[m] = n_out * amp * np.sin(2 * math.pi * fs * t[m] + 0.3)
    with open(os.path.join(d, "cal_sweep.txt"), "w") as fh:
        for a, b, c in zip(t, vt, vo):
            fh.write("%.9e %.6e %.9e %.6e\n" % (a, b, a, c))
    names = ["t_sw", "tseg", "acal", "t_done", "f0v", "hstep", "fsc"] + ["fs%d" % i for i in range(1, 8)]
    with open(os.path.join(d, "cal_sweep_info.txt"), "w") as fh:
        fh.write(info if info is not None else "".join("%s = %.12e\n" % nv for nv in zip(
            names, [t_sw, t_seg, a_src, t_done, f0, h_deck, f_cal] + tones)))
    if codes:
        b = bits if bits is not None else [0, VDD, 0, 0, VDD, 0, VDD, 0, VDD, VDD, VDD, 0, 0]
        bn = ["k5", "k4", "k3", "k2", "k1", "k0", "f5", "f4", "f3", "f2", "f1", "f0", "vfail"]
        with open(os.path.join(d, "cal_codes.txt"), "w") as fh:
            fh.write("vdd18v = %g\n" % VDD + "".join("%s = %g\n" % nv for nv in zip(bn, b)))
            fh.write("bypl = 0\nsmpl = 0\nlatch = 0\nvdone = 1.8\nvb_op = 1.234567\ni33_op = -4.5e-3\n")
    if ac_op is not None:
        with open(os.path.join(d, "cal_ac_op.txt"), "w") as fh:
            fh.write("vb_op = %.7f\ni33_op = %.7e\n" % ac_op)
            fh.write("vb_fin = 2.1\nct1_fin = 2.1003\nct2_fin = 2.0995\nct3_fin = 2.1\nct4_fin = 2.1001\n")
    if ac:
        fa = np.linspace(0.925 * f0, 1.075 * f0, 61)
        fp = f_ac if f_ac is not None else f_peak
        with open(os.path.join(d, "cal_ac.txt"), "w") as fh:
            for f in fa:
                z = rlc(f, fp, q, 300.0)
                ph = math.atan(q * (f / fp - fp / f))
                fh.write("%.9e %.9e %.9e\n" % (f, z * math.cos(ph), -z * math.sin(ph)))


def run(d):
    r = subprocess.run([sys.executable, POST, d], capture_output=True, text=True)
    figs = {}
    for line in r.stdout.splitlines():
        m = re.match(r"^([a-z_0-9]+) = (\S+)$", line)
        if m:
            figs[m.group(1)] = float(m.group(2))
    return r.returncode, figs, r.stdout


class CalPost(unittest.TestCase):
    def test_known_peak_and_gain(self):
        for fp in (2.11e9, 2.17e9):   # both sides of the carrier
            with tempfile.TemporaryDirectory() as d:
                write_case(d, fp)
                rc, figs, out = run(d)
                self.assertEqual(rc, 0, out)
                # the product's frame: the peak as the continuous tank has it (0.93% would be
                # the warp left in)
                self.assertAlmostEqual(figs["peak_ghz"], fp / 1e9, delta=0.0001)
                # the transient's own frame lies about 0.93% below
                self.assertAlmostEqual(figs["peak_sim_ghz"] / figs["peak_ghz"] - 1, -0.0093, delta=0.0005)
                amp0 = 0.2 / math.sqrt(1 + 4.65 ** 2 * (2.14e9 / fp - fp / 2.14e9) ** 2)
                want = 20 * math.log10(2 * 0.25 * amp0 / 0.045)
                self.assertAlmostEqual(figs["gain_db"], want, delta=0.01)  # 2x would be 6 dB
                self.assertLess(figs["frame_err_pct"], 0.001)

    def test_carrier_from_the_record(self):
        # a carrier off 2.14 GHz (the bank's MSB boundary, make cal-msb): steps and error follow it
        for f0, fp in ((2.05e9, 2.07e9), (2.25e9, 2.22e9)):
            with tempfile.TemporaryDirectory() as d:
                write_case(d, fp, f0=f0)
                rc, figs, out = run(d)
                self.assertEqual(rc, 0, out)
                self.assertAlmostEqual(figs["peak_ghz"], fp / 1e9, delta=0.0001)
                self.assertAlmostEqual(figs["peak_err_pct"], 100 * (fp / f0 - 1), delta=0.03)
        with tempfile.TemporaryDirectory() as d:      # a carrier in kHz, not Hz: refused
            write_case(d, 2.14e9)
            with open(os.path.join(d, "cal_sweep_info.txt")) as fh:
                text = fh.read()
            with open(os.path.join(d, "cal_sweep_info.txt"), "w") as fh:
                fh.write(text.replace("f0v = 2.14", "f0v = 0.00214"))
            self.assertNotEqual(run(d)[0], 0)

    def test_frame_refused(self):
        # tones not pre-warped, pre-warped the wrong way, for twice the step, or a record at
        # half the deck's step: each shows the tank 0.9% or more from the steps' frequencies
        for kw in (dict(warp="none"), dict(warp="tan"), dict(h_deck=2 * H),
                   dict(h_rec=H / 2)):
            with tempfile.TemporaryDirectory() as d:
                write_case(d, 2.14e9, **kw)
                rc, figs, out = run(d)
                self.assertNotEqual(rc, 0, "%r: %s" % (kw, out))
                self.assertNotIn("peak_ghz", figs)

    def test_codes_bit_by_bit(self):
        with tempfile.TemporaryDirectory() as d:
            # bank 010010 = 18, fine 101110 = 46, CAL_FAIL 0
            write_case(d, 2.14e9)
            rc, figs, out = run(d)
            self.assertEqual(rc, 0, out)
            self.assertEqual((figs["bank_final"], figs["fine_final"], figs["cal_fail"]), (18, 46, 0))
        with tempfile.TemporaryDirectory() as d:
            # unequal bits: the most significant first
            write_case(d, 2.14e9, bits=[VDD, VDD, 0, 0, 0, 0, 0, 0, 0, 0, 0, VDD, VDD])
            rc, figs, out = run(d)
            self.assertEqual(rc, 0, out)
            self.assertEqual((figs["bank_final"], figs["fine_final"], figs["cal_fail"]), (48, 1, 1))
        for b in ([0, VDD / 2, 0, 0, VDD, 0, VDD, 0, VDD, VDD, VDD, 0, 0],     # a bank bit unknown
                  [0, VDD, 0, 0, VDD, 0, VDD, 0, 0.3 * VDD, VDD, VDD, 0, 0],  # a fine bit at 30%
                  [0, VDD, 0, 0, VDD, 0, VDD, 0, VDD, VDD, VDD, 0, 0.6 * VDD]):  # CAL_FAIL between
            with tempfile.TemporaryDirectory() as d:
                write_case(d, 2.14e9, bits=b)
                rc, figs, out = run(d)
                self.assertNotEqual(rc, 0, out)
                self.assertNotIn("bank_final", figs)

    def test_ac_peak_beside_the_transients(self):
        for fa in (2.12e9, 2.16e9):
            with tempfile.TemporaryDirectory() as d:
                write_case(d, 2.14e9, f_ac=fa)
                rc, figs, out = run(d)
                self.assertEqual(rc, 0, out)
                self.assertAlmostEqual(figs["peak_ac_ghz"], fa / 1e9, delta=0.0002)
                self.assertAlmostEqual(figs["peak_ac_fit_ghz"], fa / 1e9, delta=0.0005)
                self.assertAlmostEqual(figs["peak_vs_ac_pct"], 100 * (2.14e9 / fa - 1), delta=0.03)

    def test_missing_and_garbled_inputs_fail(self):
        with tempfile.TemporaryDirectory() as d:
            rc, figs, _ = run(d)
            self.assertNotEqual(rc, 0)
            self.assertNotIn("peak_ghz", figs)
        with tempfile.TemporaryDirectory() as d:
            write_case(d, 2.14e9, info="100e-9 16e-9 0.045 10e-9 2.14e9\n")   # the old five numbers
            rc, figs, _ = run(d)
            self.assertNotEqual(rc, 0)
            self.assertNotIn("peak_ghz", figs)
        with tempfile.TemporaryDirectory() as d:
            write_case(d, 2.14e9, info="t_sw = 1e-7\ntseg = 1.6e-8\n")          # names missing
            rc, figs, _ = run(d)
            self.assertNotEqual(rc, 0)
            self.assertNotIn("peak_ghz", figs)
        for kw in (dict(ac=False), dict(codes=False)):
            with tempfile.TemporaryDirectory() as d:
                write_case(d, 2.14e9, **kw)
                rc, figs, _ = run(d)
                self.assertNotEqual(rc, 0, kw)
                self.assertNotIn("peak_ghz", figs)
        with tempfile.TemporaryDirectory() as d:      # the .ac's peak at its sweep's end
            write_case(d, 2.14e9, f_ac=2.5e9)
            self.assertNotEqual(run(d)[0], 0)

    def test_ac_deck_of_another_circuit_refused(self):
        for op in ((1.234567 + 2e-4, -4.5e-3), (1.234567, -4.5e-3 + 5e-6)):
            with tempfile.TemporaryDirectory() as d:
                write_case(d, 2.14e9, ac_op=op)
                rc, figs, out = run(d)
                self.assertNotEqual(rc, 0, out)
                self.assertNotIn("peak_ac_ghz", figs)
        with tempfile.TemporaryDirectory() as d:
            write_case(d, 2.14e9, ac_op=(1.234567 + 5e-5, -4.5e-3))
            rc, figs, out = run(d)
            self.assertEqual(rc, 0, out)
            self.assertAlmostEqual(figs["ac_same_op_uv"], 50.0, delta=0.5)
            self.assertAlmostEqual(figs["ac_ct_gap_mv"], 0.5, delta=0.001)     # the worst tap, CT2
        with tempfile.TemporaryDirectory() as d:
            write_case(d, 2.14e9, ac_op=None)
            self.assertNotEqual(run(d)[0], 0)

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


class Decks(unittest.TestCase):
    """The command's deck handling: the logic taken out of the top level, the .ac deck."""

    def setUp(self):
        sys.path.insert(0, os.path.join(HERE, "..", "benches"))
        import cal_post
        self.cp = cal_post

    def test_strip_logic_on_the_top_level(self):
        with open(os.path.join(HERE, "..", "circuits", "reactancetrim.spice")) as f:
            top = f.read()
        out = self.cp.strip_logic(top)
        self.assertNotIn("rt_logic\n", out.replace(".model rt_logic", ""))
        self.assertFalse([l for l in out.splitlines() if l.upper().startswith("A")])
        self.assertIn("XOK5 LK5", out)                  # the kit buffers stay
        self.assertEqual(top.count("\nX"), out.count("\nX"))
        with self.assertRaises(self.cp.BenchError):
            self.cp.strip_logic(top.replace("AIN ", "* AIN "))

    def test_ac_deck_levels(self):
        deck = "* t\nXMAC a b\n.control\ntran 1p 1n\n.endc\n.end\n"
        lv = dict((k, 0) for k in self.cp.BITS + ["vfail", "bypl", "smpl", "latch"])
        lv.update(k4=1, k1=1, f5=1, f0=1, vfail=1)
        out = self.cp.ac_deck(deck, lv, 1.8, 2.14e9)
        self.assertNotIn("tran 1p", out)
        self.assertIn("VLLK5 xmac.lk5 0 dc 0", out)
        self.assertIn("alter vllk4 dc = 1.8", out)
        self.assertIn("alter vllk5 dc = 0", out)
        self.assertIn("alter vllf0 dc = 1.8", out)
        self.assertIn("alter vlldone dc = 0", out)      # DONE held low
        self.assertIn("alter vllfail dc = 1.8", out)
        # first every output at 0 (the transient's operating point), then the final levels
        first, final = out.split("\nop\n")[0], out.split("\nop\n")[1]
        self.assertIn("alter vllk4 dc = 0", first)
        self.assertNotIn("dc = 1.8", first)
        self.assertIn("alter vllk4 dc = 1.8", final)
        self.assertIn("ac lin 61 1.9795e+09 2.3005e+09", out)
        with self.assertRaises(self.cp.BenchError):
            self.cp.ac_deck("* no control\n", lv, 1.8, 2.14e9)

    def test_tran_figures(self):
        log = "".join("%s = %g\n" % (n, i + 1.5) for i, n in enumerate(self.cp.TRAN_FIGS))
        self.assertEqual(self.cp.tran_figures(log)[0], "done_ns = 1.5")
        for bad in (log.replace("power_mw = 2.5", "power_mw = "), log.replace("ct_guard_mv", "ct_x"),
                    log + "done_ns = 3\n"):
            with self.assertRaises(self.cp.BenchError):
                self.cp.tran_figures(bad)
