"""Tests of tools/runtime_table.py: known run times, grouping, and folders it must refuse."""
import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import runtime_table  # noqa: E402


def make_run(root, rel, start, minutes, files=("run.sp", "run.log")):
    d = os.path.join(root, rel)
    os.makedirs(d, exist_ok=True)
    for k, name in enumerate(files):
        p = os.path.join(d, name)
        with open(p, "w") as f:
            f.write("x\n")
        t = start if k == 0 else start + 60.0 * minutes
        os.utime(p, (t, t))


class RuntimeTable(unittest.TestCase):
    def test_known_minutes_and_groups(self):
        with tempfile.TemporaryDirectory() as root:
            make_run(root, "spec/cal/tt", 1000.0, 9.5)
            make_run(root, "spec/cal/ss_cold", 2000.0, 12.0)
            make_run(root, "spec/span/tt", 3000.0, 0.5)
            make_run(root, "faults/bank_msb_half/spec/span/tt", 4000.0, 0.25)
            g = runtime_table.collect(root)
        self.assertEqual(sorted(g["cal"]), [9.5, 12.0])
        self.assertEqual(g["span"], [0.5])
        self.assertEqual(g["faults/bank_msb_half: span"], [0.25])

    def test_span_of_files_not_of_their_order(self):
        # the last file written may come first in the folder's listing: the span is max - min
        with tempfile.TemporaryDirectory() as root:
            make_run(root, "spec/im3/tt_sample_3", 5000.0, 4.0, files=("a_first", "run.log", "z_last"))
            os.utime(os.path.join(root, "spec/im3/tt_sample_3/z_last"), (5000.0 + 120, 5000.0 + 120))
            g = runtime_table.collect(root)
        self.assertAlmostEqual(g["im3"][0], 4.0)

    def test_link_counts_by_its_own_time(self):
        # signoff links the compiled logic into a run folder: the target's old time is not the run's
        with tempfile.TemporaryDirectory() as root:
            target = os.path.join(root, "old_binary")
            with open(target, "w") as f:
                f.write("x\n")
            os.utime(target, (10.0, 10.0))
            make_run(root, "spec/cal/tt", 1000.0, 2.0)
            link = os.path.join(root, "spec/cal/tt/cosim1")
            os.symlink(target, link)
            os.utime(link, (1000.0 + 30, 1000.0 + 30), follow_symlinks=False)
            g = runtime_table.collect(os.path.join(root, "spec", ".."))
        self.assertAlmostEqual(g["cal"][0], 2.0)

    def test_table_total(self):
        with tempfile.TemporaryDirectory() as root:
            make_run(root, "spec/cal/tt", 1000.0, 10.0)
            make_run(root, "spec/cal/ss_cold", 1000.0, 20.0)
            lines, total = runtime_table.table([root])
        self.assertAlmostEqual(total, 30.0)
        self.assertTrue(any("| cal | 2 | 10.00 | 20.00 | 30.0 |" in ln for ln in lines))

    def test_refused(self):
        out, err = io.StringIO(), io.StringIO()
        with tempfile.TemporaryDirectory() as root:
            with redirect_stdout(out), redirect_stderr(err):
                self.assertNotEqual(runtime_table.main([os.path.join(root, "missing")]), 0)
                self.assertNotEqual(runtime_table.main([root]), 0)        # no run folder
            os.makedirs(os.path.join(root, "spec", "cal", "tt"))             # a run with no file
            with redirect_stdout(out), redirect_stderr(err):
                self.assertNotEqual(runtime_table.main([root]), 0)


if __name__ == "__main__":
    unittest.main()
