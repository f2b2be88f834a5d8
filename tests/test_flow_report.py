"""Tests of flow/flow_report.py: known answers, the worst picked in both orders, bad input.

tests/cases/flow_sta.log is flow/sta.tcl's output on the routed rt_search (its pin lists
shortened); route_drc_3.rpt holds the first three entries of the router's report after one
iteration, and route_log_3.log a router log shortened to its counts, ending at 3 violations.
"""
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "flow"))
import flow_report  # noqa: E402
from flow_report import ReportError  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "flow", "flow_report.py")


def case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


STA = case("flow_sta.log")
DRC3 = case("route_drc_3.rpt")
LOG3 = case("route_log_3.log")
LOG0 = LOG3.replace("Number of violations = 3.", "Number of violations = 0.")


class Sta(unittest.TestCase):
    def test_known_answer(self):
        r = flow_report.parse_sta(STA)
        self.assertAlmostEqual(r["setup"], 0.4381, places=6)     # slow corner, clk group
        self.assertAlmostEqual(r["hold"], 0.1741, places=6)      # fast corner, clk group
        self.assertAlmostEqual(r[("setup", "fast")], 2.0072, places=6)
        self.assertAlmostEqual(r[("hold", "slow")], 0.6731, places=6)

    def test_worst_in_both_orders(self):
        # setup worst moved to the fast corner, hold worst to the slow one, and a negative slack
        t = STA.replace("clk                                     2.0072",
                        "clk                                     0.3000")
        t = t.replace("worst slack max 0.4381", "worst slack max 0.3000")
        t = t.replace("clk                                     0.6731",
                      "clk                                    -0.0500")
        t = t.replace("worst slack min 0.1741", "worst slack min -0.0500")
        r = flow_report.parse_sta(t)
        self.assertAlmostEqual(r["setup"], 0.3000, places=6)
        self.assertAlmostEqual(r["hold"], -0.0500, places=6)
        # the asynchronous group as the worst one
        t = STA.replace("asynchronous                            0.9979",
                        "asynchronous                            0.0100")
        t = t.replace("worst slack min 0.1741", "worst slack min 0.0100")
        self.assertAlmostEqual(flow_report.parse_sta(t)["hold"], 0.0100, places=6)

    def test_disagreeing_worst_fails(self):
        # OpenSTA's worst must be the corners' worst: a half or a swapped corner is refused
        for bad in ("worst slack max 0.2190", "worst slack max 2.0072"):
            with self.assertRaises(ReportError):
                flow_report.parse_sta(STA.replace("worst slack max 0.4381", bad))

    def test_refused(self):
        bad = {
            "no end": STA.replace("== rt_sta end", ""),
            "no begin": STA.replace("== rt_sta begin", ""),
            "garbled slack": STA.replace("clk                                     0.4381",
                                         "clk                                     0.43x1"),
            "extra word": STA.replace("clk                                     0.4381",
                                      "clk                                     0.4381 (MET)"),
            "no clk group": STA.replace("clk                                     0.6731", ""),
            "no paths": STA.replace(
                "Group                                    Slack\n"
                "----------------------------------------------\n"
                "asynchronous                           24.0780\n"
                "clk                                     2.0072\n", "No paths found.\n"),
            "infinite": STA.replace("worst slack min 0.1741", "worst slack min INF"),
            "one corner": STA.replace("fast /opt", "slow /opt"),
            "typical lib": STA.replace("__ff_n40C_1v95", "__tt_025C_1v80"),
            "no derate": STA.replace("set_timing_derate -late 1.0500\n", ""),
            "derate 10%": STA.replace("-late 1.0500", "-late 1.1000"),
            "check_setup": STA.replace("== check_setup\n",
                                       "== check_setup\nWarning: There is 1 unconstrained endpoint.\n"),
            "loaded unannotated": STA.replace("_742_/SUM\n", "").replace(
                " _704_/SUM\n", " _704_/SUM\n _742_/SUM\n").replace(
                "Found 3 unannotated", "Found 4 unannotated"),
            "count off": STA.replace("Found 3 unannotated", "Found 2 unannotated"),
            "partial": STA.replace("Found 0 partially", "Found 1 partially"),
            "unknown section": STA.replace("== worst min", "== other\n== worst min"),
            "twice": STA.replace("== worst min", "== worst max"),
        }
        for what, text in bad.items():
            with self.subTest(what):
                with self.assertRaises(ReportError):
                    flow_report.parse_sta(text)
        for text in ("", "garbage\n"):
            with self.assertRaises(ReportError):
                flow_report.parse_sta(text)


class Route(unittest.TestCase):
    def test_known_answer(self):
        self.assertEqual(flow_report.parse_route(DRC3, LOG3), 3)
        self.assertEqual(flow_report.parse_route("", LOG0), 0)

    def test_refused(self):
        bad = {
            "report short of the log": (DRC3, LOG3.replace("= 3.", "= 4.")),
            "empty report, violations logged": ("", LOG3),
            "entries, none logged": (DRC3, LOG0),
            "garbled report": (DRC3.replace("violation type", "violation kind"), LOG3),
            "no count": ("", LOG0.replace("[INFO DRT-0199]   Number of violations = 0.\n", "")
                         .replace("[INFO DRT-0199]   Number of violations = 206.\n", "")),
            "not complete": ("", LOG0.replace("[INFO DRT-0198] Complete detail routing.", "")),
            "empty log": ("", ""),
        }
        for what, (rpt, log) in bad.items():
            with self.subTest(what):
                with self.assertRaises(ReportError):
                    flow_report.parse_route(rpt, log)


class Script(unittest.TestCase):
    def run_script(self, *paths):
        return subprocess.run([sys.executable, SCRIPT] + list(paths), capture_output=True, text=True)

    def test_figures(self):
        r = self.run_script(os.path.join(CASES, "flow_sta.log"), os.path.join(CASES, "route_drc_3.rpt"),
                            os.path.join(CASES, "route_log_3.log"))
        self.assertEqual(r.returncode, 0, r.stderr)
        figs = dict(line.split(" = ") for line in r.stdout.splitlines())
        self.assertEqual(figs["setup_slack_ns"], "0.4381")
        self.assertEqual(figs["hold_slack_ns"], "0.1741")
        self.assertEqual(figs["route_violations"], "3")

    def test_missing_report_fails(self):
        with tempfile.TemporaryDirectory() as d:
            r = self.run_script(os.path.join(CASES, "flow_sta.log"), os.path.join(d, "none.rpt"),
                                os.path.join(CASES, "route_log_3.log"))
            self.assertNotEqual(r.returncode, 0)
            self.assertEqual(r.stdout, "")
            r = self.run_script(os.path.join(d, "none.log"), os.path.join(CASES, "route_drc_3.rpt"),
                                os.path.join(CASES, "route_log_3.log"))
            self.assertNotEqual(r.returncode, 0)
            self.assertEqual(r.stdout, "")


if __name__ == "__main__":
    unittest.main()
