"""Tests of the model's records (model/records.py): known answers on a linear tank, worst picks in
both orders, and missing or garbled input, which must fail."""
import math
import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
sys.path.insert(0, HERE)
import records  # noqa: E402
import rtmodel  # noqa: E402
from rtmodel import ModelError  # noqa: E402
from test_model import C_B, C_F, C_RES, F0, ideal_decision, linear_tank  # noqa: E402


def write_record(d, corner, c_fix, offset=0.0):
    t = linear_tank(c_fix)
    dev = rtmodel.Varactor([-1.6 + 0.02 * k for k in range(161)],
                           [1e-12 * (1.5 + math.tanh(-1.6 + 0.02 * k)) for k in range(161)])
    p = rtmodel.params_dict(corner, "test record: a linear tank", t, ideal_decision(offset=offset),
                            1.5e-3, 1.0, F0, 1.8, dev)
    path = os.path.join(d, "params_%s.json" % corner)
    rtmodel.save_params(path, p)
    return path


class TestRecords(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.d = self.tmp.name

    def tearDown(self):
        self.tmp.cleanup()

    def test_calibrate_known_codes(self):
        # the carrier resonates at (24, 30) with the bypass on; the linear tank's bypass changes
        # nothing, so the error is zero there
        m = records.Model(write_record(self.d, "tt", C_RES - 24 * C_B - 30 * C_F))
        b, f, fail, err = m.calibrate(F0)
        self.assertEqual((b, f, fail), (24, 30, False))
        self.assertLess(abs(err), 1e-9)
        # the window runs from the high clamp's resonance (more C, lower) to the low clamp's
        lo, hi = m.window()
        self.assertLess(lo, hi)
        self.assertAlmostEqual(m.f_search(24.0, 30.0) / F0, 1.0, places=9)

    def test_f_search_interpolates_between_codes(self):
        m = records.Model(write_record(self.d, "tt", C_RES - 24 * C_B - 30 * C_F))
        # C at b = 24.5 is halfway: the resonance lies between those of 24 and 25
        f24, f25, fh = m.f_search(24, 30), m.f_search(25, 30), m.f_search(24.5, 30)
        self.assertGreater(f24, fh)
        self.assertGreater(fh, f25)
        c = 1 / ((2 * math.pi * fh) ** 2 * m.tank.l_h)
        self.assertAlmostEqual((c - m.tank.c(24, 30)) / C_B, 0.5, places=6)

    def test_offset_sign_moves_the_error(self):
        # a large positive offset makes every decision 0: codes go down, so C falls and the tank
        # ends above the carrier (positive error); a negative one the reverse
        m = records.Model(write_record(self.d, "tt", C_RES - 24 * C_B - 30 * C_F))
        _, _, _, ep = m.calibrate(F0, offset=1.0)
        _, _, _, en = m.calibrate(F0, offset=-1.0)
        self.assertGreater(ep, 1.0)
        self.assertLess(en, -1.0)

    def test_whole_record_and_worsts(self):
        paths = [write_record(self.d, "tt", C_RES - 24 * C_B - 30 * C_F),
                 write_record(self.d, "ss_cold", C_RES - 30 * C_B - 30 * C_F)]
        out = os.path.join(self.d, "rec.md")
        im3 = os.path.join(self.d, "values.csv")
        with open(im3, "w") as f:
            f.write("row,where,value,unit,netlist\nim3,tt,22.5,dB,schematic\n"
                    "im3,tt_sample_1,19.0,dB,schematic\npeak,tt,2.14,GHz,schematic\n"
                    "im3,ss_cold,20.0,dB,schematic\n")
        self.assertEqual(records.main([out] + paths + ["--im3", im3, "--run", "test"]), 0)
        with open(out) as f:
            text = f.read()
        self.assertIn("| tt |", text)
        self.assertIn("| ss_cold |", text)
        self.assertIn("tt 22.50 dB, ss_cold 20.00 dB", text)
        # the same records in the other order give the same rows
        out2 = os.path.join(self.d, "rec2.md")
        records.main([out2] + paths[::-1])
        with open(out2) as f:
            rows2 = sorted(l for l in f if l.startswith("| tt |"))
        self.assertEqual(sorted(l + "\n" for l in text.splitlines() if l.startswith("| tt |")), rows2)

    def test_bad_input_fails(self):
        p = write_record(self.d, "tt", C_RES - 24 * C_B - 30 * C_F)
        out = os.path.join(self.d, "x.md")
        with self.assertRaises(ModelError):
            records.main([out, os.path.join(self.d, "missing.json")])
        with self.assertRaises(ModelError):
            records.main([out, p, p])                       # one corner twice
        bad = os.path.join(self.d, "bad.json")
        with open(bad, "w") as f:
            f.write('{"corner": "tt"}')
        with self.assertRaises(ModelError):
            records.main([out, bad])
        im3 = os.path.join(self.d, "values.csv")
        with open(im3, "w") as f:
            f.write("row,where,value,unit,netlist\nim3,tt,twenty,dB,schematic\n")
        with self.assertRaises(ModelError):
            records.main([out, p, "--im3", im3, "--run", "test"])
        with self.assertRaises(ModelError):
            records.main([out, p, "--im3", im3])            # no run named
        with open(im3, "w") as f:
            f.write("row,where,value,unit,netlist\npeak,tt,2.14,GHz,schematic\n")
        with self.assertRaises(ModelError):
            records.main([out, p, "--im3", im3, "--run", "test"])   # no im3 row
        with self.assertRaises(ModelError):
            records.main([out, p, "--sigma-mv", "0"])


if __name__ == "__main__":
    unittest.main()
