"""Runs the search logic's self-checking Icarus bench (tests/tb_rt_search.sv, `make tb-search`)
and holds it to no failed check; a bench that cannot build or run fails."""
import os
import re
import subprocess
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")


class SearchBench(unittest.TestCase):
    def test_bench_passes(self):
        with tempfile.TemporaryDirectory() as d:
            exe = os.path.join(d, "tb")
            b = subprocess.run(["iverilog", "-g2012", "-o", exe,
                                os.path.join(ROOT, "rtl", "rt_search.sv"),
                                os.path.join(ROOT, "tests", "tb_rt_search.sv")],
                               capture_output=True, text=True)
            self.assertEqual(b.returncode, 0, b.stderr)
            r = subprocess.run(["vvp", "-n", exe], capture_output=True, text=True, timeout=300)
            m = re.search(r"^failures = (\d+)$", r.stdout, re.M)
            self.assertIsNotNone(m, "the bench printed no failures line:\n" + r.stdout[-2000:])
            self.assertEqual(int(m.group(1)), 0, r.stdout[-2000:])
            self.assertEqual(r.returncode, 0)


if __name__ == "__main__":
    unittest.main()
