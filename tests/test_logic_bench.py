"""Tests of benches/logic.py: the reset test's output parsed with known answers, bad output and
failed tools refused."""
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import logic  # noqa: E402
from logic import BenchError  # noqa: E402

CLEAN = """checkpoints = 76
done_rose = 1
unknown_outputs = 0
reset test complete
tests/tb_rt_search_reset.sv:116: $finish called at 3660000 (1ps)
"""

TWO = """unknown: power-up, clock stopped at 10.0 ns: cal_fail = x
unknown: reset, clock running at 50.0 ns: fine = 10x0z0
checkpoints = 76
done_rose = 1
unknown_outputs = 2
reset test complete
tests/tb_rt_search_reset.sv:116: $finish called at 3660000 (1ps)
"""


class Parse(unittest.TestCase):
    def test_known_answers(self):
        self.assertEqual(logic.parse_reset_log(CLEAN), 0)
        self.assertEqual(logic.parse_reset_log(TWO), 2)
        # unknowns found though DONE never rose: still a result
        self.assertEqual(logic.parse_reset_log(TWO.replace("done_rose = 1", "done_rose = 0")), 2)

    def test_refused(self):
        bad = {
            "empty": "",
            "garbled line": CLEAN.replace("checkpoints = 76", "checkpoints = 7x6"),
            "stray line": "hello\n" + CLEAN,
            "no end marker": CLEAN.replace("reset test complete\n", ""),
            "finish before the end": CLEAN.replace("reset test complete\n", "").replace(
                "(1ps)\n", "(1ps)\nreset test complete\n"),
            "count disagrees": TWO.replace("unknown_outputs = 2", "unknown_outputs = 1"),
            "missed count": TWO.replace("unknown_outputs = 2", "unknown_outputs = 0"),
            "no count": CLEAN.replace("unknown_outputs = 0\n", ""),
            "printed twice": CLEAN.replace("unknown_outputs = 0\n",
                                           "unknown_outputs = 0\nunknown_outputs = 0\n"),
            "no check point": CLEAN.replace("checkpoints = 76", "checkpoints = 0"),
            "never ran through": CLEAN.replace("done_rose = 1", "done_rose = 0"),
            "unknown after counts": CLEAN.replace(
                "reset test complete", "unknown: x at 1.0 ns: bank = x\nreset test complete"),
            "unknown output name": TWO.replace("cal_fail = x", "calfail = x"),
            "line after finish": CLEAN + "more\n",
        }
        for what, text in bad.items():
            with self.subTest(what):
                with self.assertRaises(BenchError):
                    logic.parse_reset_log(text)


class Tools(unittest.TestCase):
    def test_compile_error_fails(self):
        with tempfile.TemporaryDirectory() as d:
            src = os.path.join(d, "broken.sv")
            with open(src, "w") as f:
                f.write("module broken(input logic a; endmodule\n")
            with self.assertRaises(BenchError):
                logic.compile_tb([src], os.path.join(d, "x.vvp"))
            with self.assertRaises(BenchError):
                logic.compile_tb([os.path.join(d, "missing.sv")], os.path.join(d, "x.vvp"))

    def test_missing_iverilog_fails(self):
        with tempfile.TemporaryDirectory() as d:
            env = dict(os.environ, PATH=d)
            r = subprocess.run([sys.executable, os.path.join(HERE, "..", "benches", "logic.py"), d],
                               capture_output=True, text=True, env=env)
            self.assertNotEqual(r.returncode, 0)
            self.assertEqual(r.stdout, "")
            self.assertIn("iverilog", r.stderr)


if __name__ == "__main__":
    unittest.main()
