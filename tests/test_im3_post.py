"""Tests of benches/im3_post.py on synthetic two-tone records: each element's voltage at T and
its current, with known own products and known products already on T."""
import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
POST = os.path.join(HERE, "..", "benches", "im3_post.py")
F1, F2 = 2.135e9, 2.145e9
W = 2 * math.pi


def copy(t, amp, own_lo, own_hi, floor_dbc, c=0.45e-12):
    """v(T) with the tones and floor products; the element's current: C dv/dt plus its own."""
    v = amp * np.cos(W * F1 * t) + amp * np.cos(W * F2 * t)
    fl = amp * 10 ** (floor_dbc / 20)
    v = v + fl * np.cos(W * (2 * F1 - F2) * t + 0.5) + fl * np.cos(W * (2 * F2 - F1) * t - 0.9)
    i = c * np.gradient(v, t)
    ifund = c * W * F1 * amp
    i = i + ifund * (10 ** (own_lo / 20) * np.sin(W * (2 * F1 - F2) * t + 0.3)
                     + 10 ** (own_hi / 20) * np.sin(W * (2 * F2 - F1) * t + 1.2))
    return 1.8 + v, i


def write(d, copies):
    t = np.arange(100e-9, 320e-9, 8e-12)
    cols = []
    for c in copies:
        cols.extend(copy(t, *c))
    with open(os.path.join(d, "im3_wave.txt"), "w") as f:
        for k in range(len(t)):
            f.write(" ".join("%.6e %.10e" % (t[k], col[k]) for col in cols) + "\n")


def run(d):
    r = subprocess.run([sys.executable, POST, d], capture_output=True, text=True)
    figs = {}
    for line in r.stdout.splitlines():
        if " = " in line:
            k, v = line.split(" = ")
            figs[k] = float(v)
    return r.returncode, figs, r.stdout


class Im3Post(unittest.TestCase):
    def test_known_improvement_either_side(self):
        # own products -62 / -70 dBc (stack) and -33 / -41 (single), floor -45 dBc on T
        for stack, single in (((-62, -70), (-33, -41)), ((-70, -62), (-41, -33))):
            with tempfile.TemporaryDirectory() as d:
                write(d, [(0.5, *stack, -45), (0.5, *single, -45)])
                rc, figs, out = run(d)
                self.assertEqual(rc, 0, out)
                self.assertAlmostEqual(figs["im3_stack_dbc"], -62, delta=0.3)
                self.assertAlmostEqual(figs["im3_single_dbc"], -33, delta=0.3)
                self.assertAlmostEqual(figs["improvement_db"], 29, delta=0.4)  # sign matters
                self.assertAlmostEqual(figs["floor_dbc"], -45, delta=0.3)

    def test_floor_does_not_enter_the_result(self):
        with tempfile.TemporaryDirectory() as d:
            write(d, [(0.5, -62, -70, -35), (0.5, -33, -41, -60)])
            rc, figs, out = run(d)
            self.assertEqual(rc, 0, out)
            self.assertAlmostEqual(figs["improvement_db"], 29, delta=0.4)

    def test_off_level_tone_gives_no_value(self):
        with tempfile.TemporaryDirectory() as d:
            write(d, [(0.5, -62, -70, -45), (0.53, -33, -41, -45)])
            rc, figs, _ = run(d)
            self.assertNotEqual(rc, 0)
            self.assertNotIn("improvement_db", figs)

    def test_floor_too_far_above_the_stack_gives_no_value(self):
        with tempfile.TemporaryDirectory() as d:
            write(d, [(0.5, -90, -95, -45), (0.5, -33, -41, -45)])
            rc, figs, _ = run(d)
            self.assertNotEqual(rc, 0)
            self.assertNotIn("improvement_db", figs)

    def test_missing_record(self):
        with tempfile.TemporaryDirectory() as d:
            rc, figs, _ = run(d)
            self.assertNotEqual(rc, 0)

    def test_garbled_record(self):
        with tempfile.TemporaryDirectory() as d:
            write(d, [(0.5, -62, -70, -45), (0.5, -33, -41, -45)])
            with open(os.path.join(d, "im3_wave.txt"), "a") as f:
                f.write("1.0 2.0 x\n")
            rc, figs, _ = run(d)
            self.assertNotEqual(rc, 0)


if __name__ == "__main__":
    unittest.main()
