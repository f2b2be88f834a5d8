"""Tests of tools/junction_view.py: the cells it writes (a known case, a missing and a doubled well
capacitor) and bad input."""
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import junction_view  # noqa: E402

TOOL = os.path.join(HERE, "..", "tools", "junction_view.py")
CASE = os.path.join(HERE, "cases", "junction_cells.spice")
WELLS = ".subckt rt_wells CT1 CT2 CT3 CT4 DN1 DN2 DN3 DN4 VSS\nD1 CT1 DN1 dj area=1\n.ends rt_wells\n"


def case():
    with open(CASE) as f:
        return f.read()


def stack_lines(text):
    lines = text.splitlines()
    a = lines.index(next(l for l in lines if l.startswith(".subckt rt_stack")))
    b = next(i for i in range(a, len(lines)) if lines[i].startswith(".ends"))
    return lines[a:b + 1]


class JunctionCells(unittest.TestCase):
    def test_known_case(self):
        out = junction_view.junction_cells(case(), WELLS)
        st = stack_lines(out)
        names = [l.split()[0] for l in st if l.startswith("C")]
        self.assertEqual(names, ["Cw9", "Cw10"])          # the eight well capacitors gone
        self.assertEqual(st[-2], "XJWELLS CT1 CT2 CT3 CT4 DN1 DN2 DN3 DN4 VSS rt_wells")
        self.assertEqual(st[-1], ".ends rt_stack")
        self.assertIn("X0 CT1 T CT1 CT1", out)
        self.assertIn("C1 A B 1p\nCw1 CT1 DN1 5.8e-13\n.ends rt_other", out)   # other blocks untouched
        self.assertTrue(out.rstrip().endswith(".ends rt_wells"))

    def test_missing_capacitor_fails(self):
        text = case().replace("Cw7 VSS DN3 6.2e-13\n", "")
        with self.assertRaises(junction_view.ViewError) as e:
            junction_view.junction_cells(text, WELLS)
        self.assertIn("DN3-VSS", str(e.exception))

    def test_doubled_capacitor_fails(self):
        text = case().replace("Cw9 CT1 DN2 3e-15\n", "Cw9 DN4 CT4 1e-15\n")
        with self.assertRaises(junction_view.ViewError) as e:
            junction_view.junction_cells(text, WELLS)
        self.assertIn("CT4-DN4", str(e.exception))

    def test_no_wells_subcircuit_fails(self):
        with self.assertRaises(junction_view.ViewError):
            junction_view.junction_cells(case(), "* nothing here\n")

    def test_figures(self):
        log = "f_low_ghz = 1.8825\nfc                  =  1.795000e+09 with=  3.3\nratio = -2.5e-3\nnoise\n"
        self.assertEqual(junction_view.figures(log), {"f_low_ghz": 1.8825, "ratio": -0.0025})


class BadInput(unittest.TestCase):
    def run_tool(self, *args):
        return subprocess.run([sys.executable, TOOL, *args], capture_output=True, text=True)

    def test_missing_folder_fails(self):
        with tempfile.TemporaryDirectory() as d:
            r = self.run_tool(os.path.join(d, "spec", "span", "tt"))
            self.assertNotEqual(r.returncode, 0)
            self.assertIn("no run.sp", r.stderr)

    def test_folder_without_spiceinit_fails(self):
        with tempfile.TemporaryDirectory() as d:
            run = os.path.join(d, "spec", "span", "tt")
            os.makedirs(run)
            for name in ("run.sp", "run.log"):
                open(os.path.join(run, name), "w").close()
            with open(os.path.join(run, "cells.spice"), "w") as f:
                f.write(case())
            r = self.run_tool(run)
            self.assertNotEqual(r.returncode, 0)
            self.assertIn(".spiceinit", r.stderr)


class Reuse(unittest.TestCase):
    def test_reads_both_logs(self):
        with tempfile.TemporaryDirectory() as d:
            run = os.path.join(d, "tt")
            os.makedirs(run)
            os.makedirs(run + ".junctions")
            with open(os.path.join(run, "run.log"), "w") as f:
                f.write("f_low_ghz = 1.9\nf_high_ghz = 2.4\n")
            with open(os.path.join(run + ".junctions", "run.log"), "w") as f:
                f.write("f_low_ghz = 1.92\nf_high_ghz = 2.45\n")
            old, new = junction_view.read_back(run)
            self.assertEqual((old["f_low_ghz"], new["f_low_ghz"]), (1.9, 1.92))
            self.assertEqual(new["f_high_ghz"], 2.45)

    def test_missing_or_failed_run_fails(self):
        with tempfile.TemporaryDirectory() as d:
            run = os.path.join(d, "tt")
            os.makedirs(run)
            with open(os.path.join(run, "run.log"), "w") as f:
                f.write("f_low_ghz = 1.9\n")
            with self.assertRaises(junction_view.ViewError):
                junction_view.read_back(run)                 # no junctions run
            os.makedirs(run + ".junctions")
            with open(os.path.join(run + ".junctions", "run.log"), "w") as f:
                f.write("Error: unknown subckt: rt_wells\nf_low_ghz = 1.92\n")
            with self.assertRaises(junction_view.ViewError):
                junction_view.read_back(run)                 # an ngspice error


if __name__ == "__main__":
    unittest.main()
