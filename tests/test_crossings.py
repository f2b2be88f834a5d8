"""Tests of tools/crossings.py's configuration: the crossings as corners, the cells' own views
([[cell]]), the benches asked for and no rows; bad input."""
import os
import sys
import tempfile
import tomllib
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import crossings  # noqa: E402

CASE = os.path.join(HERE, "cases", "crossings_config.toml")


class WriteConfig(unittest.TestCase):
    def write(self, benches):
        d = tempfile.mkdtemp()
        dst = os.path.join(d, "x", "crossings.toml")
        crossings.write_config(CASE, dst, benches)
        with open(dst, "rb") as f:
            return tomllib.load(f)

    def test_cells_views_carried(self):
        cfg = self.write(["span"])
        cells = {c["name"]: c for c in cfg["cell"]}
        self.assertEqual(sorted(cells), ["rt_a", "rt_b"])
        self.assertEqual(cells["rt_a"]["extracted"], "build/extracted/rt_a_merged.spice")
        self.assertEqual(cells["rt_a"]["layout"], "build/layout/rt_a.gds")
        self.assertEqual(cells["rt_a"]["parasitics"], "c")
        self.assertEqual(cells["rt_b"]["schematic"], "build/sim/rt_b.spice")
        self.assertEqual(cfg["library"]["cells"], ["rt_a", "rt_b"])

    def test_corners_benches_no_rows(self):
        cfg = self.write(["cal", "span"])
        self.assertEqual([c["name"] for c in cfg["corner"]], [c[0] for c in crossings.CROSSINGS])
        lowsup = next(c for c in cfg["corner"] if c["name"] == "ff_hot_lowsup")
        self.assertEqual((lowsup["process"], lowsup["vdd"], lowsup["temp"], lowsup["params"]["vdd33"]),
                         ("ff", 1.62, 85, 2.97))
        self.assertEqual([b["name"] for b in cfg["bench"]], ["cal", "span"])
        self.assertEqual(cfg["bench"][0]["cell"], ["rt_a", "rt_b"])
        self.assertNotIn("spec", cfg)
        self.assertNotIn("include", cfg)

    def test_unknown_bench_fails(self):
        with self.assertRaises(SystemExit):
            self.write(["nobench"])

    def test_missing_config_fails(self):
        with tempfile.TemporaryDirectory() as d:
            with self.assertRaises(SystemExit):
                crossings.write_config(os.path.join(d, "none.toml"), os.path.join(d, "o.toml"), ["span"])


if __name__ == "__main__":
    unittest.main()
