"""Tests of tools/cal_msb.py's reading of signoff sim's summary lines."""
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import cal_msb  # noqa: E402
from cal_msb import RunError  # noqa: E402

TEXT = """msb_freq tt: fc=2.105e+09..2.115e+09, ff=2.1055e+09..2.116e+09, f_b31_ghz=2.116, f_b32_ghz=2.1055, f_msb_ghz=2.1107
msb_freq ss_cold: f_b31_ghz=2.03, f_b32_ghz=2.0185, f_msb_ghz=2.02425
Not a sign-off. Schematic of rt_bias; runs in /tmp/x
"""


class ParseFigures(unittest.TestCase):
    def test_known_values_per_corner(self):
        tt = cal_msb.parse_figures(TEXT, "msb_freq", "tt")
        self.assertEqual(tt["f_b31_ghz"], 2.116)
        self.assertEqual(tt["f_msb_ghz"], 2.1107)
        self.assertNotIn("fc", tt)                      # a range, not a figure
        ss = cal_msb.parse_figures(TEXT, "msb_freq", "ss_cold")
        self.assertEqual(ss["f_b32_ghz"], 2.0185)      # the other corner's line, not tt's

    def test_at_values_in_the_head(self):
        t = "cal tt f0=2110700000.0: bank_final=31, fine_final=40, peak_ghz=2.112, peak_err_pct=0.06\n"
        f = cal_msb.parse_figures(t, "cal", "tt")
        self.assertEqual(f["bank_final"], 31)
        self.assertEqual(cal_msb.need(f, ["bank_final", "peak_ghz"], "cal"), [31, 2.112])
        with self.assertRaises(RunError):
            cal_msb.need(f, ["done_ns"], "cal")

    def test_refused(self):
        with self.assertRaises(RunError):
            cal_msb.parse_figures(TEXT, "msb_freq", "ff_hot")          # no line
        with self.assertRaises(RunError):
            cal_msb.parse_figures("cal tt: sim_args: there is no file x\n", "cal", "tt")
        with self.assertRaises(RunError):
            cal_msb.parse_figures("cal tt: peak_ghz=abc\n", "cal", "tt")
