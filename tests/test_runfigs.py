"""Tests of tools/runfigs.py: figures from a run folder's logs, and folders it must refuse."""
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import runfigs  # noqa: E402
from runfigs import RunError  # noqa: E402

RUN = """Circuit: * run at tt, 1.8 v, 27 c
Note: Starting dynamic gmin stepping
done_ns = 1763.88
bank_final = 16
fine_final = 54
cal_fail = 0
v(xdac.va) = 7.0e-01
"""
POST = "# step 1.9795 GHz: |v(T)| = 0.06 V\npeak_ghz = 2.15209\npeak_err_pct = 0.565\n"


def folder(d, run=RUN, post=POST):
    os.makedirs(d, exist_ok=True)
    if run is not None:
        with open(os.path.join(d, "run.log"), "w") as f:
            f.write(run)
    if post is not None:
        with open(os.path.join(d, "post.log"), "w") as f:
            f.write(post)
    return d


class ReadRunFigures(unittest.TestCase):
    def test_known_figures_from_both_logs(self):
        with tempfile.TemporaryDirectory() as d:
            figs = runfigs.read_run_figures(folder(d))
        self.assertEqual(figs["bank_final"], 16)
        self.assertEqual(figs["fine_final"], 54)
        self.assertEqual(figs["peak_ghz"], 2.15209)
        self.assertNotIn("v(xdac.va)", figs)            # ngspice's print, not a figure

    def test_post_wins_over_run(self):
        with tempfile.TemporaryDirectory() as d:
            figs = runfigs.read_run_figures(folder(d, run=RUN + "peak_ghz = 1.0\n"))
        self.assertEqual(figs["peak_ghz"], 2.15209)

    def test_refused(self):
        with tempfile.TemporaryDirectory() as d:
            with self.assertRaises(RunError):
                runfigs.read_run_figures(os.path.join(d, "none"))
            with self.assertRaises(RunError):
                runfigs.read_run_figures(folder(os.path.join(d, "a"), run=None))
            with self.assertRaises(RunError):
                runfigs.read_run_figures(folder(os.path.join(d, "b"), run="no figures\n", post=None))
            with self.assertRaises(RunError):
                runfigs.read_run_figures(folder(os.path.join(d, "c"), run="done_ns = abc\n"))

    def test_run_folder(self):
        with tempfile.TemporaryDirectory() as d:
            folder(os.path.join(d, "spec", "cal", "tt_f0_2110700000.0"))
            folder(os.path.join(d, "spec", "cal", "ss_cold"))
            self.assertTrue(runfigs.run_folder(d, "cal", "tt").endswith("tt_f0_2110700000.0"))
            self.assertTrue(runfigs.run_folder(d, "cal", "ss_cold").endswith("ss_cold"))
            with self.assertRaises(RunError):
                runfigs.run_folder(d, "cal", "ff_hot")
            folder(os.path.join(d, "spec", "cal", "tt"))              # two at one corner
            with self.assertRaises(RunError):
                runfigs.run_folder(d, "cal", "tt")
