"""Tests of benches/im3_post.py on synthetic two-tone records with known products."""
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


def wave(t, amp, lo_dbc, hi_dbc):
    w = 2 * math.pi
    return (1.8 + amp * np.sin(w * F1 * t) + amp * np.sin(w * F2 * t)
            + amp * 10 ** (lo_dbc / 20) * np.sin(w * (2 * F1 - F2) * t + 0.4)
            + amp * 10 ** (hi_dbc / 20) * np.sin(w * (2 * F2 - F1) * t + 1.1))


def write(d, copies):
    t = np.arange(100e-9, 320e-9, 10e-12)
    cols = [wave(t, *c) for c in copies]
    with open(os.path.join(d, "im3_wave.txt"), "w") as f:
        for i in range(len(t)):
            f.write(" ".join("%.6e %.8e" % (t[i], c[i]) for c in cols) + "\n")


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
        for stack, single in (((-52, -60), (-37, -45)), ((-60, -52), (-45, -37))):
            with tempfile.TemporaryDirectory() as d:
                write(d, [(0.5, *stack), (0.5, *single), (0.5, -75, -80)])
                rc, figs, out = run(d)
                self.assertEqual(rc, 0, out)
                self.assertAlmostEqual(figs["im3_stack_dbc"], -52, delta=0.2)
                self.assertAlmostEqual(figs["im3_single_dbc"], -37, delta=0.2)
                self.assertAlmostEqual(figs["improvement_db"], 15, delta=0.3)  # sign matters

    def test_off_level_tone_gives_no_value(self):
        with tempfile.TemporaryDirectory() as d:
            write(d, [(0.5, -52, -60), (0.53, -37, -45), (0.5, -75, -80)])
            rc, figs, _ = run(d)
            self.assertNotEqual(rc, 0)
            self.assertNotIn("improvement_db", figs)

    def test_floor_too_high_gives_no_value(self):
        with tempfile.TemporaryDirectory() as d:
            write(d, [(0.5, -52, -60), (0.5, -37, -45), (0.5, -45, -80)])
            rc, figs, _ = run(d)
            self.assertNotEqual(rc, 0)
            self.assertNotIn("improvement_db", figs)

    def test_missing_record(self):
        with tempfile.TemporaryDirectory() as d:
            rc, figs, _ = run(d)
            self.assertNotEqual(rc, 0)


if __name__ == "__main__":
    unittest.main()
