"""Tests of flow/flow_report.py: known answers, the worst picked in both orders, bad input.

tests/cases/flow_sta.log is flow/sta.tcl's output on the final rt_search (its pin lists
shortened); route_drc_3.rpt holds the first three entries of the router's report after one
iteration, and route_log_3.log a router log shortened to its counts, ending at 3 violations;
kit_drc.log is the kit's KLayout deck's log on the final GDS, shortened to its first layers and
its section lines, and kit_drc_2_report.xml a report database of that run's form with two violations
written in.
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
KIT2 = case("kit_drc_2_report.xml")
KITLOG = case("kit_drc.log")
LOG3 = case("route_log_3.log")
LOG0 = LOG3.replace("Number of violations = 3.", "Number of violations = 0.")


class Sta(unittest.TestCase):
    def test_known_answer(self):
        r = flow_report.parse_sta(STA)
        self.assertAlmostEqual(r["setup"], 0.1605, places=6)     # slow corner, clk group
        self.assertAlmostEqual(r["hold"], 0.1730, places=6)      # fast corner, clk group
        self.assertAlmostEqual(r[("setup", "fast")], 2.0289, places=6)
        self.assertAlmostEqual(r[("hold", "slow")], 0.6575, places=6)

    def test_worst_in_both_orders(self):
        # setup worst moved to the fast corner, hold worst to the slow one, and a negative slack
        t = STA.replace("clk                                     2.0289",
                        "clk                                     0.1000")
        t = t.replace("worst slack max 0.1605", "worst slack max 0.1000")
        t = t.replace("clk                                     0.6575",
                      "clk                                    -0.0500")
        t = t.replace("worst slack min 0.1730", "worst slack min -0.0500")
        r = flow_report.parse_sta(t)
        self.assertAlmostEqual(r["setup"], 0.1000, places=6)
        self.assertAlmostEqual(r["hold"], -0.0500, places=6)
        # the asynchronous group as the worst one
        t = STA.replace("asynchronous                           25.0813",
                        "asynchronous                            0.0100")
        t = t.replace("worst slack min 0.1730", "worst slack min 0.0100")
        self.assertAlmostEqual(flow_report.parse_sta(t)["hold"], 0.0100, places=6)

    def test_disagreeing_worst_fails(self):
        # OpenSTA's worst must be the corners' worst: a half or a swapped corner is refused
        for bad in ("worst slack max 0.0803", "worst slack max 2.0289"):
            with self.assertRaises(ReportError):
                flow_report.parse_sta(STA.replace("worst slack max 0.1605", bad))

    def test_refused(self):
        bad = {
            "no end": STA.replace("== rt_sta end", ""),
            "no begin": STA.replace("== rt_sta begin", ""),
            "garbled slack": STA.replace("clk                                     0.1605",
                                         "clk                                     0.43x1"),
            "extra word": STA.replace("clk                                     0.1605",
                                      "clk                                     0.1605 (MET)"),
            "no clk group": STA.replace("clk                                     0.6575", ""),
            "no paths": STA.replace(
                "Group                                    Slack\n"
                "----------------------------------------------\n"
                "asynchronous                           24.1931\n"
                "clk                                     2.0289\n", "No paths found.\n"),
            "infinite": STA.replace("worst slack min 0.1730", "worst slack min INF"),
            "one corner": STA.replace("fast /opt", "slow /opt"),
            "typical lib": STA.replace("__ff_100C_1v95", "__tt_025C_1v80"),
            "hot slow lib": STA.replace("__ss_n40C_1v60", "__ss_100C_1v60"),
            "cold fast lib": STA.replace("__ff_100C_1v95", "__ff_n40C_1v95"),
            "no derate": STA.replace("set_timing_derate -late 1.0500\n", ""),
            "derate 10%": STA.replace("-late 1.0500", "-late 1.1000"),
            "check_setup": STA.replace("== check_setup\n",
                                       "== check_setup\nWarning: There is 1 unconstrained endpoint.\n"),
            "loaded unannotated": STA.replace("_765_/SUM\n", "").replace(
                " _764_/SUM\n", " _764_/SUM\n _765_/SUM\n").replace(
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


class KitDrc(unittest.TestCase):
    def test_known_answer(self):
        self.assertEqual(flow_report.parse_kit_drc(KIT2, KITLOG), 2)
        one = KIT2[:KIT2.index("  <item>")] + KIT2[KIT2.index("  </item>") + len("  </item>\n"):]
        self.assertEqual(flow_report.parse_kit_drc(one, KITLOG), 1)
        none = KIT2[:KIT2.index("  <item>")] + " </items>\n</report-database>\n"
        self.assertEqual(flow_report.parse_kit_drc(none, KITLOG), 0)

    def test_refused(self):
        bad = {
            "empty log": (KIT2, ""),
            "no back-end section": (KIT2, KITLOG.replace("BEOL section\n", "")),
            "no front-end section": (KIT2, KITLOG.replace("FEOL section\n", "")),
            "report not written": (KIT2, KITLOG.replace("Writing report database", "Skipping")),
            "empty layout": (KIT2, KITLOG.replace("Polygons (raw): 1421 (flat)", "Polygons (raw): 0 (flat)")),
            "garbled database": (KIT2.replace("</items>", "</itemz>"), KITLOG),
            "not a database": ("<html></html>", KITLOG),
            "other top cell": (KIT2.replace("<top-cell>rt_search", "<top-cell>rt_stack"), KITLOG),
            "no items list": (KIT2[:KIT2.index(" <items>")] + "</report-database>\n", KITLOG),
            "stray entry": (KIT2.replace("  <item>", "  <note/>\n  <item>", 1), KITLOG),
            "empty database": ("", KITLOG),
        }
        for what, (db, log) in bad.items():
            with self.subTest(what):
                with self.assertRaises(ReportError):
                    flow_report.parse_kit_drc(db, log)


class Script(unittest.TestCase):
    def run_script(self, *paths):
        return subprocess.run([sys.executable, SCRIPT] + list(paths), capture_output=True, text=True)

    def test_figures(self):
        r = self.run_script(os.path.join(CASES, "flow_sta.log"), os.path.join(CASES, "route_drc_3.rpt"),
                            os.path.join(CASES, "route_log_3.log"), os.path.join(CASES, "kit_drc_2_report.xml"),
                            os.path.join(CASES, "kit_drc.log"))
        self.assertEqual(r.returncode, 0, r.stderr)
        figs = dict(line.split(" = ") for line in r.stdout.splitlines() if not line.startswith("#"))
        self.assertEqual(figs["setup_slack_ns"], "0.1605")
        self.assertEqual(figs["hold_slack_ns"], "0.1730")
        self.assertEqual(figs["setup_slack_fast_ns"], "2.0289")
        self.assertEqual(figs["hold_slack_slow_ns"], "0.6575")
        self.assertEqual(figs["route_violations"], "3")
        self.assertEqual(figs["route_drc_errors"], "2")
        self.assertIn("# slow corner: sky130_fd_sc_hd__ss_n40C_1v60.lib", r.stdout)

    def test_missing_report_fails(self):
        with tempfile.TemporaryDirectory() as d:
            good = [os.path.join(CASES, n) for n in ("flow_sta.log", "route_drc_3.rpt", "route_log_3.log",
                                                      "kit_drc_2_report.xml", "kit_drc.log")]
            for k in range(len(good)):
                with self.subTest(good[k]):
                    paths = list(good)
                    paths[k] = os.path.join(d, "none")
                    r = self.run_script(*paths)
                    self.assertNotEqual(r.returncode, 0)
                    self.assertEqual(r.stdout, "")
            r = self.run_script(*good[:3])         # the kit's DRC left out
            self.assertNotEqual(r.returncode, 0)
            self.assertEqual(r.stdout, "")


if __name__ == "__main__":
    unittest.main()
