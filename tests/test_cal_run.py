"""Tests of tools/cal_run.py's summary: known figures, and the cases that are a failed calibration."""
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import cal_run  # noqa: E402
import runfigs  # noqa: E402

FIGS = {"done_ns": 1763.88, "bank_final": 16, "fine_final": 54, "cal_fail": 0, "peak_ghz": 2.15209,
        "gain_db": 6.49, "power_mw": 17.01, "ct_guard_mv": 8.64}
ROWS = ["peak, met on the schematic: 2.15209 GHz (at least 2.0972, at most 2.1828) at tt",
        "ct_guard, missed on the schematic: 8.642 mV (at most 1.2) at tt"]


class Summary(unittest.TestCase):
    def test_known_summary(self):
        lines, failed = cal_run.summary(FIGS, ROWS)
        text = "\n".join(lines)
        self.assertIsNone(failed)                  # a missed row is not a failed calibration
        self.assertIn("bank 16, fine 54", text)
        self.assertIn("2.1521 GHz, +0.56% from 2.14 GHz", text)   # sign and size of the error
        self.assertIn("1763.9 ns", text)
        self.assertIn("ct_guard, missed on the schematic", text)

    def test_below_the_carrier(self):
        lines, _ = cal_run.summary(dict(FIGS, peak_ghz=2.0706), ROWS)
        self.assertIn("-3.24% from 2.14 GHz", "\n".join(lines))

    def test_failed_calibrations(self):
        f = dict(FIGS)
        del f["done_ns"]
        self.assertEqual(cal_run.summary(f, ROWS)[1], "DONE never rose")
        self.assertEqual(cal_run.summary(dict(FIGS, cal_fail=1), ROWS)[1], "CAL_FAIL raised")
        lines, failed = cal_run.summary({"done_ns": 1800.0, "cal_fail": 0}, [])
        self.assertIsNone(failed)
        self.assertIn("peak:          no value", "\n".join(lines))


class CommandFigures(unittest.TestCase):
    # a command bench (the cal bench) prints into command.log: tools/runfigs.py reads it
    def test_reads_and_rejects(self):
        import tempfile
        with tempfile.TemporaryDirectory() as d:
            with self.assertRaises(runfigs.RunError):
                runfigs.read_run_figures(d)              # no command.log
            p = os.path.join(d, "command.log")
            with open(p, "w") as f:
                f.write("# step 2.1 GHz: |v(T)| = 0.2 V\npeak_ghz = 2.14102\nbank_final = 18\n"
                        "Total analysis time (seconds) = 60\n")
            figs = runfigs.read_run_figures(d)
            self.assertEqual(figs, {"peak_ghz": 2.14102, "bank_final": 18.0})
            with open(p, "a") as f:
                f.write("fine_final = x\n")
            with self.assertRaises(runfigs.RunError):
                runfigs.read_run_figures(d)
            with open(p, "w") as f:
                f.write("cal_post: error: no DONE\n")
            with self.assertRaises(runfigs.RunError):
                runfigs.read_run_figures(d)
