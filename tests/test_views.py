"""Which view of the drawn core the sign-off simulates: its extraction, whose wells' junctions are
Magic's area capacitors, with nothing beside it, so that each junction counts once; and
circuits/rt_wells.spice (the junction view's, tools/junction_view.py) on the drawn wells' areas."""
import glob
import os
import re
import sys
import tomllib
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")


def path(*p):
    return os.path.join(ROOT, *p)


def instances(text):
    """(instance, subcircuit) of each X line, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    out = []
    for line in joined.splitlines():
        words = [w for w in line.split() if "=" not in w]
        if words and words[0][0] in "Xx" and len(words) > 1:
            out.append((words[0], words[-1].lower()))
    return out


class SignoffView(unittest.TestCase):
    def test_no_deck_or_circuit_holds_rt_wells(self):
        files = (glob.glob(path("benches", "*.sp")) + glob.glob(path("model", "decks", "*.sp"))
                 + glob.glob(path("circuits", "*.spice")))
        self.assertGreater(len(files), 20)
        for f in files:
            with open(f) as fh:
                subs = [s for _, s in instances(fh.read())]
            self.assertNotIn("rt_wells", subs, f)
            # the macro's circuits do hold the drawn core (this test reads real instances)
        with open(path("circuits", "reactancetrim.spice")) as fh:
            self.assertIn("rt_stack", [s for _, s in instances(fh.read())])

    def test_configurations_simulate_the_extraction_alone(self):
        for name in ("reactancetrim.toml", "rt_stack.toml"):
            with open(path("signoff", name), "rb") as f:
                cfg = tomllib.load(f)
            cells = list(cfg.get("library", {}).get("cells", []))
            for b in cfg.get("bench", []):
                cells += b.get("cell", []) if isinstance(b.get("cell"), list) else [b.get("cell", "")]
            self.assertNotIn("rt_wells", cells, name)
            inc = " ".join(cfg.get("spice", {}).get("include", []))
            self.assertNotIn("rt_wells", inc, name)
        with open(path("signoff", "reactancetrim.toml"), "rb") as f:
            cfg = tomllib.load(f)
        stack = [c for c in cfg["cell"] if c["name"] == "rt_stack"]
        self.assertEqual(len(stack), 1)
        self.assertEqual(stack[0]["parasitics"], "c")
        self.assertTrue(stack[0]["layout"].endswith("rt_stack.gds"))
        self.assertIn("extracted", stack[0])

    def test_junction_areas_are_the_drawn_ones(self):
        sys.path.insert(0, path("layout"))
        try:
            import rt_stack as lay
        except ImportError as e:            # gdstk: CI installs it
            self.fail("layout/rt_stack.py does not load: %s" % e)
        pw = ((lay.NW_IN[2] - lay.NW_IN[0]) * (lay.NW_IN[3] - lay.NW_IN[1]),
              2 * ((lay.NW_IN[2] - lay.NW_IN[0]) + (lay.NW_IN[3] - lay.NW_IN[1])))
        dn = ((lay.NW_OUT[2] - lay.NW_OUT[0]) * (lay.NW_OUT[3] - lay.NW_OUT[1]),
              2 * ((lay.NW_OUT[2] - lay.NW_OUT[0]) + (lay.NW_OUT[3] - lay.NW_OUT[1])))
        with open(path("circuits", "rt_wells.spice")) as f:
            text = f.read()
        jp = re.findall(r"^DJP\d \S+ \S+ rt_jpw area=(\S+) pj=(\S+)", text, re.M)
        js = re.findall(r"^DJS\d \S+ \S+ rt_jds area=(\S+) pj=(\S+)", text, re.M)
        self.assertEqual((len(jp), len(js)), (4, 4))
        for a, p in jp:
            self.assertAlmostEqual(float(a), pw[0], delta=1.0)
            self.assertAlmostEqual(float(p), pw[1], delta=0.2)
        for a, p in js:
            self.assertAlmostEqual(float(a), dn[0], delta=1.0)
            self.assertAlmostEqual(float(p), dn[1], delta=0.2)


if __name__ == "__main__":
    unittest.main()
