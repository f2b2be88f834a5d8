"""Tests of tools/merge_fingers.py on a small extraction with a known answer, and bad input."""
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
TOOL = os.path.join(HERE, "..", "tools", "merge_fingers.py")
CASE = os.path.join(HERE, "cases", "fingers.spice")


def run(src, dst):
    return subprocess.run([sys.executable, TOOL, src, dst], capture_output=True, text=True)


def devices(path):
    out = {}
    with open(path) as f:
        for line in f:
            w = line.split()
            if w and w[0].startswith("X") and "fet" in line:
                out[w[0]] = (w[1:5], dict(x.split("=") for x in w[6:]))
    return out


class MergeFingers(unittest.TestCase):
    def test_known_merge(self):
        with tempfile.TemporaryDirectory() as d:
            dst = os.path.join(d, "out.spice")
            r = run(CASE, dst)
            self.assertEqual(r.returncode, 0, r.stderr)
            dev = devices(dst)
            self.assertEqual(sorted(dev), ["X0", "X3", "X6"])   # three devices, not six
            nets, p = dev["X0"]
            self.assertEqual(nets, ["A", "G", "S", "VSS"])
            self.assertAlmostEqual(float(p["w"]), 10.0)    # one finger's width, copied three times
            self.assertEqual(p["m"], "3")
            self.assertEqual(p["mult"], "3")
            self.assertNotIn("nf", p)
            # mean areas on each side: X1's source area (0.9) lies on A, its drain area on S
            self.assertAlmostEqual(float(p["ad"]), (1.5 + 0.9 + 1.5) / 3, places=4)
            self.assertAlmostEqual(float(p["as"]), (2 + 0.5 + 0) / 3, places=4)
            self.assertAlmostEqual(float(p["pd"]), (7 + 5 + 7) / 3, places=4)
            self.assertAlmostEqual(float(p["ps"]), (9 + 3 + 0) / 3, places=4)
            self.assertAlmostEqual(float(p["l"]), 0.5)
            self.assertAlmostEqual(float(dev["X3"][1]["w"]), 4.0)
            self.assertEqual(dev["X3"][1]["m"], "2")
            self.assertAlmostEqual(float(dev["X6"][1]["w"]), 5.0)   # another finger width: its own
            self.assertEqual(dev["X6"][1]["m"], "1")
            text = open(dst).read()
            self.assertIn("C0 A B 1.5e-15", text)           # capacitors pass through
            self.assertIn("X5 A B VSS sky130_fd_pr__res_xhigh_po_0p35 l=30", text)
            self.assertIn(".ends two", text)

    def test_multi_finger_device_fails(self):
        with tempfile.TemporaryDirectory() as d:
            src = os.path.join(d, "nf.spice")
            for extra in ("nf=2", "m=2", "mult=3"):
                with open(src, "w") as f:
                    f.write("X0 A G S VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 %s\n" % extra)
                r = run(src, os.path.join(d, "out.spice"))
                self.assertNotEqual(r.returncode, 0, extra)
                self.assertIn("not one finger", r.stderr)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as d:
            r = run(os.path.join(d, "none.spice"), os.path.join(d, "out.spice"))
            self.assertNotEqual(r.returncode, 0)

    def test_garbled_device_fails(self):
        with tempfile.TemporaryDirectory() as d:
            src = os.path.join(d, "bad.spice")
            with open(src, "w") as f:
                f.write("X0 A G S VSS sky130_fd_pr__nfet_g5v0d10v5 w=ten l=1\n")
            r = run(src, os.path.join(d, "out.spice"))
            self.assertNotEqual(r.returncode, 0)
            with open(src, "w") as f:
                f.write("X0 A G sky130_fd_pr__nfet_g5v0d10v5\n")
            r = run(src, os.path.join(d, "out.spice"))
            self.assertNotEqual(r.returncode, 0)


if __name__ == "__main__":
    unittest.main()
