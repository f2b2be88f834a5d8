"""Tests of benches/startup_post.py: a known ready time, and inputs it must refuse."""
import io
import math
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import startup_post  # noqa: E402


def write_case(d, t, v, info="1.8268 1"):
    with open(os.path.join(d, "startup_vtap.txt"), "w") as f:
        for a, b in zip(t, v):
            f.write(" %.9e %.9e\n" % (a, b))
    if info is not None:
        with open(os.path.join(d, "startup_info.txt"), "w") as f:
            f.write(info + "\n")


def run(d):
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        rc = startup_post.main(["startup_post", d])
    return rc, out.getvalue(), err.getvalue()


class StartupPost(unittest.TestCase):
    def setUp(self):
        self.t = np.arange(0, 14e-6, 5e-9)

    def test_known_ready_time(self):
        # VTAP reaches 1.8268 V from 2.5 V with tau 100 ns from 0.3 us: within 5 mV from
        # 0.3 us + 100 ns ln(0.6732 / 5 mV) = 0.7903 us
        v = np.where(self.t < 0.3e-6, 2.5, 1.8268 + 0.6732 * np.exp(-(self.t - 0.3e-6) / 100e-9))
        with tempfile.TemporaryDirectory() as d:
            write_case(d, self.t, v)
            rc, out, _ = run(d)
        self.assertEqual(rc, 0)
        got = float(out.split("=")[1])
        self.assertAlmostEqual(got, 0.3 + 0.1 * math.log(0.6732 / 5e-3), delta=0.006)

    def test_not_started_refused(self):
        # a waveform that settles, but the bench judged the DAC not started by its transfer
        v = np.where(self.t < 0.3e-6, 2.5, 1.8268 + 0.6732 * np.exp(-(self.t - 0.3e-6) / 100e-9))
        with tempfile.TemporaryDirectory() as d:
            write_case(d, self.t, v, info="1.8268 0")
            self.assertNotEqual(run(d)[0], 0)

    def test_refused(self):
        v = np.full(self.t.shape, 1.9)                 # never reaches 1.8268
        with tempfile.TemporaryDirectory() as d:
            write_case(d, self.t, v)
            self.assertNotEqual(run(d)[0], 0)
        with tempfile.TemporaryDirectory() as d:
            write_case(d, self.t, v, info=None)        # no expected value
            self.assertNotEqual(run(d)[0], 0)
        with tempfile.TemporaryDirectory() as d:
            write_case(d, self.t, v, info="1.8 1.9 1")   # garbled: three numbers
            self.assertNotEqual(run(d)[0], 0)
        with tempfile.TemporaryDirectory() as d:
            write_case(d, self.t, v, info="1.8 x")     # garbled: not a number
            self.assertNotEqual(run(d)[0], 0)
        with tempfile.TemporaryDirectory() as d:       # no waveform
            with open(os.path.join(d, "startup_info.txt"), "w") as f:
                f.write("1.8 1\n")
            self.assertNotEqual(run(d)[0], 0)
