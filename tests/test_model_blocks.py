"""Tests of model/blocks.py's figures: a known calibrated peak, the window's sign, a bank whose
upper bits are swapped, and garbled parameters, which must fail."""
import os
import subprocess
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import blocks  # noqa: E402
from rtmodel import ModelError  # noqa: E402
from test_model import C_B, C_F, C_RES, ideal_decision, linear_tank  # noqa: E402

I_DRV = 1.5e-3 / blocks.bench.A_CAL      # the tests' drive: 1.5 mA into T at the carrier


def params(tank):
    return {"tank": tank, "decision": ideal_decision(), "i_drv": I_DRV}


class ModelBlocks(unittest.TestCase):
    def test_known_peak(self):
        # the carrier resonates at (24, 30): the model's calibration lands there and its peak,
        # read at the seven steps, lies on the carrier (the ideal decision, no loss difference)
        fig = dict(blocks.figures(params(linear_tank(C_RES - 24 * C_B - 30 * C_F))))
        self.assertEqual((fig["model_bank"], fig["model_fine"], fig["model_cal_fail"]), (24, 30, 0))
        self.assertAlmostEqual(fig["model_peak_ghz"], 2.14, delta=0.002)
        self.assertLess(abs(fig["model_peak_err_pct"]), 0.1)

    def test_error_has_the_peak_s_sign(self):
        # a carrier past the upper clamp by some 12 codes: the search ends on its clamp and the peak
        # stays above the carrier, so the error is positive and the flag raised
        t = linear_tank(C_RES - 24 * C_B - 30 * C_F - 45 * C_B)
        fig = dict(blocks.figures(params(t)))
        self.assertEqual(fig["model_cal_fail"], 1)
        self.assertGreater(fig["model_peak_err_pct"], 2.0)
        self.assertAlmostEqual(fig["model_peak_err_pct"], 100 * (fig["model_peak_ghz"] / 2.14 - 1), places=6)

    def test_swapped_upper_bits_leave_the_window(self):
        # the planted fault's bank (bit 4 with 32 units, bit 5 with 16): carriers at bank 10 and
        # 34 end 3.8% low and 3.0% high (the swap misleads the first trials both ways)
        for code, sign in ((10, -1), (34, 1)):
            with self.subTest(code=code):
                t = linear_tank(C_RES - code * C_B - 32 * C_F)
                t.bank_dc[[4, 5]] = t.bank_dc[[5, 4]]
                err = dict(blocks.figures(params(t)))["model_peak_err_pct"]
                self.assertGreater(sign * err, 2.0)
        # the same carriers on the bank as it is stay inside 0.1%
        for code in (10, 34):
            err = dict(blocks.figures(params(linear_tank(C_RES - code * C_B - 32 * C_F))))["model_peak_err_pct"]
            self.assertLess(abs(err), 0.1)

    def test_peak_at_the_grid_end_fails(self):
        with self.assertRaises(ModelError):
            blocks.tank_peak(lambda fr: fr, 2.14e9)          # rises to the end: no peak inside

    def test_garbled(self):
        with self.assertRaises(KeyError):
            blocks.figures({"tank": linear_tank(C_RES), "decision": ideal_decision()})
        with self.assertRaises((ModelError, AttributeError)):
            blocks.figures({"tank": None, "decision": ideal_decision(), "i_drv": I_DRV})

    def test_outside_signoff_fails(self):
        clean = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
        r = subprocess.run([sys.executable, os.path.join(HERE, "..", "model", "blocks.py")],
                           capture_output=True, text=True, env=clean)
        self.assertNotEqual(r.returncode, 0)
        self.assertIn("SIGNOFF_DIR", r.stdout)
        self.assertNotIn(" = ", r.stdout)


if __name__ == "__main__":
    unittest.main()
