"""Tests of benches/logic.py and model/logic_cases.py: the reset test's and the model bench's
output parsed with known answers, bad output and failed tools refused; the oracle's verdicts
gathered over cases; the model's cases with known answers, a missing or garbled record refused;
and the model bench run on a planted wrong expectation, which it must count as failed."""
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import logic  # noqa: E402
from logic import BenchError  # noqa: E402
import logic_cases  # noqa: E402  (model/, on the path through logic)
import oracle  # noqa: E402
import rtmodel  # noqa: E402
from rtmodel import ModelError  # noqa: E402

CLEAN = """checkpoints = 76
done_rose = 1
unknown_outputs = 0
cmp_unknown_hidden = 0
reset test complete
tests/tb_rt_search_reset.sv:116: $finish called at 3660000 (1ps)
"""

TWO = """unknown: power-up, clock stopped at 10.0 ns: cal_fail = x
unknown: reset, clock running at 50.0 ns: fine = 10x0z0
checkpoints = 76
done_rose = 1
unknown_outputs = 2
cmp_unknown_hidden = 0
reset test complete
tests/tb_rt_search_reset.sv:116: $finish called at 3660000 (1ps)
"""


class Parse(unittest.TestCase):
    def test_known_answers(self):
        self.assertEqual(logic.parse_reset_log(CLEAN), (0, 0))
        self.assertEqual(logic.parse_reset_log(TWO), (2, 0))
        # the unknown comparator's decision hidden (the bank read as a number)
        self.assertEqual(logic.parse_reset_log(CLEAN.replace("cmp_unknown_hidden = 0", "cmp_unknown_hidden = 1")),
                         (0, 1))
        # unknowns found though DONE never rose: still a result
        self.assertEqual(logic.parse_reset_log(TWO.replace("done_rose = 1", "done_rose = 0")), (2, 0))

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
            "no hidden count": CLEAN.replace("cmp_unknown_hidden = 0\n", ""),
            "hidden count not 0 or 1": CLEAN.replace("cmp_unknown_hidden = 0", "cmp_unknown_hidden = 2"),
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
            path = os.environ["PATH"]
            os.environ["PATH"] = d
            try:
                with self.assertRaises(BenchError) as e:
                    logic.reset_test(d)
                self.assertIn("iverilog", str(e.exception))
            finally:
                os.environ["PATH"] = path

    def test_outside_signoff_fails(self):
        # no run folder, then no header and netlist: the bench says so and prints no figure
        with tempfile.TemporaryDirectory() as d:
            for what, env in (("SIGNOFF_DIR", {}), ("SIGNOFF_HEADER", {"SIGNOFF_DIR": d})):
                with self.subTest(what):
                    clean = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
                    r = subprocess.run([sys.executable, os.path.join(HERE, "..", "benches", "logic.py")],
                                       capture_output=True, text=True, env=dict(clean, **env))
                    self.assertNotEqual(r.returncode, 0)
                    self.assertEqual(r.stdout, "")
                    self.assertIn(what, r.stderr)


# ---- the bench around the model

NAMES = ["bank32_lo_rec", "below_rec"]
SUMMARY1 = ("case 1 bank32_lo_rec: in_window, carrier 2.146217 GHz, offset -2.000 mV, reset after "
            "trial -1: bank 31 fine 38 cal_fail 0, done at edge 38; model bank 31 fine 38 cal_fail 0, "
            "error 0.1084%\n")
SUMMARY2 = ("case 2 below_rec: out_window, carrier 1.871777 GHz, offset -2.000 mV, reset after trial "
            "-1: bank 57 fine 62 cal_fail 1, done at edge 38; model bank 57 fine 62 cal_fail 1, "
            "error 5.0492%\n")
TAIL = "model bench complete\ntests/tb_rt_search_model.sv:360: $finish called at 4012000 (1ps)\n"
MODEL_CLEAN = SUMMARY1 + SUMMARY2 + "cases = 2\nfailures = 0\n" + TAIL
FAIL1 = ("FAIL case 1 bank32_lo_rec: trial 5: (25,32)/(38,32) cmp 1, model (25,32)/(38,32) cmp 0\n"
         "FAIL case 1 bank32_lo_rec: final bank 32 fine 38 cal_fail 0, model bank 31 fine 38 cal_fail 0\n")
FAIL2 = "FAIL case 2 below_rec: outside the window and no cal_fail\n"
MODEL_THREE = FAIL1 + SUMMARY1.replace("bank 31 fine 38 cal_fail 0, done", "bank 32 fine 38 cal_fail 0, done") + \
    FAIL2 + SUMMARY2 + "cases = 2\nfailures = 3\n" + TAIL


class ParseModel(unittest.TestCase):
    def test_known_answers(self):
        self.assertEqual(logic.parse_model_log(MODEL_CLEAN, NAMES), 0)
        self.assertEqual(logic.parse_model_log(MODEL_THREE, NAMES), 3)
        # an unknown code in the logic's summary is still a line that parses, and its finals
        # come back as printed, in order
        finals = []
        self.assertEqual(logic.parse_model_log(
            MODEL_THREE.replace("bank 32 fine 38 cal_fail 0, done", "bank x fine 3X cal_fail x, done"), NAMES,
            finals), 3)
        self.assertEqual(finals, [("x", "3X", "x"), ("57", "62", "1")])

    def test_refused(self):
        bad = {
            "empty": "",
            "none": None,
            "garbled count": MODEL_CLEAN.replace("failures = 0", "failures = O"),
            "stray line": MODEL_CLEAN.replace("cases = 2", "hello\ncases = 2"),
            "truncated in a case": FAIL1 + SUMMARY1,
            "truncated before the marker": MODEL_CLEAN.replace(TAIL, ""),
            "finish before the marker": SUMMARY1 + SUMMARY2 + "cases = 2\nfailures = 0\n" +
                                        TAIL.splitlines()[1] + "\n" + TAIL.splitlines()[0] + "\n",
            "line after the marker": MODEL_CLEAN.replace(TAIL, "model bench complete\ncases = 2\n"),
            "line after finish": MODEL_CLEAN + "more\n",
            "count disagrees": MODEL_THREE.replace("failures = 3", "failures = 2"),
            "failures not listed": MODEL_CLEAN.replace("failures = 0", "failures = 1"),
            "cases disagree": MODEL_CLEAN.replace("cases = 2", "cases = 3"),
            "no failures line": MODEL_CLEAN.replace("failures = 0\n", ""),
            "no cases line": MODEL_CLEAN.replace("cases = 2\n", ""),
            "printed twice": MODEL_CLEAN.replace("failures = 0\n", "failures = 0\nfailures = 0\n"),
            "a case missing": SUMMARY1 + "cases = 1\nfailures = 0\n" + TAIL,
            "cases out of order": SUMMARY2.replace("case 2", "case 1") + SUMMARY1.replace("case 1", "case 2") +
                                  "cases = 2\nfailures = 0\n" + TAIL,
            "a case run twice": SUMMARY1 + SUMMARY1.replace("case 1", "case 2") + "cases = 2\nfailures = 0\n" + TAIL,
            "a fail after the counts": MODEL_CLEAN.replace("model bench", FAIL2 + "model bench"),
            "a fail of a later case": FAIL2 + SUMMARY1 + SUMMARY2 + "cases = 2\nfailures = 1\n" + TAIL,
            "unknown kind": MODEL_CLEAN.replace("in_window", "inside"),
            "no error figure": MODEL_CLEAN.replace(", error 0.1084%", ""),
        }
        for what, text in bad.items():
            with self.subTest(what):
                with self.assertRaises(BenchError):
                    logic.parse_model_log(text, NAMES)
        with self.assertRaises(BenchError):
            logic.parse_model_log(MODEL_CLEAN, [])
        with self.assertRaises(BenchError):                 # a third case written, not run
            logic.parse_model_log(MODEL_CLEAN, NAMES + ["above_rec"])


# the linear tank of the model's tests (tests/test_model.py), with an ideal comparator
F0 = 2.14e9
L = 2e-9
C_RES = 1.0 / ((2 * math.pi * F0) ** 2 * L)
CODES = [0, 8, 16, 24, 32, 40, 48, 56, 63]
C_B = 20e-15
C_F = 1.6 * C_B / 63


def linear_record(path, c_fix, offset=0.0):
    c_ref = [c_fix + 32 * C_B + C_F * f for f in CODES]
    tank = rtmodel.Tank(L, CODES, [1.8 + 0.007 * f for f in CODES], c_ref, [1 / 130.0] * 9,
                        [C_B * 2 ** i for i in range(6)], [0.0] * 6, [0.0] * 9)
    dec = rtmodel.Decision([0.0, 1.0], [0.5, 1.5], [0.0, 2.0], [0.0, 0.0], offset, 0.0)
    dev = rtmodel.Varactor([-1.0, 0.0, 0.5, 1.0], [1e-12] * 4)
    rtmodel.save_params(path, rtmodel.params_dict("test", "a test record", tank, dec, 1.5e-3 / 0.045,
                                                  0.045, F0, 1.8, dev))
    return rtmodel.load_params(path)


def read_case_file(path):
    with open(path) as f:
        lines = f.read().splitlines()
    trace_at = lines.index("trace 11")
    trace = [tuple(int(x) for x in l.split()) for l in lines[trace_at + 1:trace_at + 12]]
    final = tuple(int(x) for x in lines[trace_at + 12].split()[1:])
    head = dict(l.split(None, 1) for l in lines[1:9])
    err = float(lines[trace_at + 13].split()[1])
    return head, trace, final, err


class Cases(unittest.TestCase):
    def test_known_codes(self):
        # the carrier resonates exactly at (24, 30) with an ideal comparator: the coarse phase
        # lands on 24 (first pair 31.5 -+ 16.5, the last fine pair 24 -+ 6), the fine phase goes
        # 32 -16 +8 +4 +2 = 30 (cmp 0, 1, 1, 1); the error there is zero
        with tempfile.TemporaryDirectory() as d:
            params = linear_record(os.path.join(d, "p.json"), C_RES - 24 * C_B - 30 * C_F)
            case = dict(name="known", kind="in_window", carrier_hz=F0, offset_v=0.0, reset_after=-1)
            logic_cases.write_cases(params, os.path.join(d, "c"), [case])
            head, trace, final, err = read_case_file(os.path.join(d, "c", "case_00.txt"))
            self.assertEqual(final, (24, 30, 0))
            self.assertEqual(trace[0][1:5], (15, 32, 48, 32))
            self.assertEqual(trace[7][1:5], (18, 32, 30, 32))
            self.assertEqual([t[5] for t in trace[7:]], [0, 1, 1, 1])
            self.assertEqual([t[2] for t in trace[7:]], [32, 16, 24, 28])
            self.assertLess(err, 1e-9)
            self.assertEqual(float(head["carrier_hz"]), F0)
            with open(os.path.join(d, "c", "cases.txt")) as f:
                self.assertEqual(f.read().split(), ["rt_search_model_cases", "1", "cases", "1", "case_00.txt", "end"])
            # the tables: C and G of state (b, f) at row b, column f; the chain's C per fine code
            with open(os.path.join(d, "c", "case_00.txt")) as f:
                lines = f.read().splitlines()
            at = lines.index("cap 4096")
            self.assertEqual(float(lines[at + 1 + 5].split()[7]), params["tank"].c(5, 7))
            self.assertAlmostEqual(float(lines[at + 1 + 5].split()[7]) - float(lines[at + 1 + 5].split()[6]), C_F, delta=1e-22)
            self.assertAlmostEqual(float(lines[at + 1 + 6].split()[7]) - float(lines[at + 1 + 5].split()[7]), C_B, delta=1e-22)
            at = lines.index("chain_c 64")
            self.assertAlmostEqual(float(lines[at + 1].split()[63]), 63 * C_F, delta=1e-22)
            self.assertEqual(float(head["drive_a"]), 0.045 * (1.5e-3 / 0.045))
            self.assertEqual(head["reset_after_trial"], "-1")

    def test_large_offset_all_down(self):
        # an offset far above any amplitude difference: every cmp 0, bank down to the clamp 6,
        # fine 32 - 16 - 8 - 4 - 2 = 2, cal_fail
        with tempfile.TemporaryDirectory() as d:
            params = linear_record(os.path.join(d, "p.json"), C_RES - 24 * C_B - 30 * C_F, offset=1.0)
            case = dict(name="down", kind="in_window", carrier_hz=F0, offset_v=1.0, reset_after=-1)
            logic_cases.write_cases(params, d, [case])
            _, trace, final, _ = read_case_file(os.path.join(d, "case_00.txt"))
            self.assertEqual(final, (6, 2, 1))
            self.assertTrue(all(t[5] == 0 for t in trace))

    def test_carriers_and_offsets(self):
        # the stand-in record: linear bank and fine parts, so the boundary carriers are the
        # resonances at the fractional codes; the offsets -2.4 mV and -2.4 -+ 6 mV
        params = rtmodel.load_params(logic.TEST_RECORD)
        t = params["tank"]
        c_fix = t.c(0, 0)
        cases = logic_cases.case_list(params, 2e-3)
        by = {c["name"]: c for c in cases}
        # 53 half codes and 4 edges at the record's offset; at each of three offsets 2 edges, 2
        # outside, 14 bank and 6 fine boundaries, below and above; 3 resets
        self.assertEqual(len(cases), 53 + 4 + 3 * (2 + 2 + 14 + 6 + 2) + 3)
        for p in (5.5, 31.5, 57.5):
            want = 1 / (2 * math.pi * math.sqrt(L * (c_fix + p * C_B + 32 * C_F)))
            self.assertAlmostEqual(by["pos%.1f_rec" % p]["carrier_hz"] / want, 1, places=12)
        # the edges where the pair sees them (the stand-in's members are equally lossy: the
        # pair sees the resonance's own code)
        for name, p in (("edge6.2_rec", 6.2), ("edge56.8_rec", 56.8), ("edge7.7_m3s", 7.7)):
            seen = oracle.Carrier(t, params["decision"], logic.drive_a(params), by[name]["carrier_hz"]).position()
            self.assertAlmostEqual(seen, p, places=6)
        self.assertEqual(sum(1 for c in cases if c["offset_v"] == params["decision"].offset), 53 + 4 + 26 + 1)
        for k in (16, 32, 48):
            for side, pos in (("lo", k - 0.8), ("hi", k - 0.2)):
                want = 1 / (2 * math.pi * math.sqrt(L * (c_fix + pos * C_B + 32 * C_F)))
                self.assertAlmostEqual(by["bank%d_%s_rec" % (k, side)]["carrier_hz"] / want, 1, places=12)
                want = 1 / (2 * math.pi * math.sqrt(L * (c_fix + 26 * C_B + pos * C_F)))
                self.assertAlmostEqual(by["fine%d_%s_rec" % (k, side)]["carrier_hz"] / want, 1, places=12)
            # the low side has less capacitance: a higher carrier
            self.assertGreater(by["bank%d_lo_rec" % k]["carrier_hz"], by["bank%d_hi_rec" % k]["carrier_hz"])
        self.assertLess(by["below_rec"]["carrier_hz"], 0.975 * t.f_res(63, 63, True))
        self.assertGreater(by["above_rec"]["carrier_hz"], 1.025 * t.f_res(0, 0, True))
        self.assertAlmostEqual(by["bank16_lo_rec"]["offset_v"], -0.0024, places=15)
        self.assertAlmostEqual(by["bank16_lo_p3s"]["offset_v"], 0.0036, places=15)
        self.assertAlmostEqual(by["bank16_lo_m3s"]["offset_v"], -0.0084, places=15)
        self.assertEqual([c["reset_after"] for c in cases if c["name"].startswith("reset")], [4, 4, 4])
        self.assertEqual(sum(1 for c in cases if c["reset_after"] >= 0), 3)
        self.assertEqual(logic_cases.SIGMA_MV, 0.56)       # rt_comp's Pelgrom estimate

    def test_tie_refused(self):
        # the carrier resonates exactly at bank 32, fine 32 with an ideal comparator: the first
        # fine pair (26, 32) / (38, 32) is symmetric about it, so rounding would decide it
        with tempfile.TemporaryDirectory() as d:
            params = linear_record(os.path.join(d, "p.json"), C_RES - 32 * C_B - 32 * C_F)
            case = dict(name="tie", kind="in_window", carrier_hz=F0, offset_v=0.0, reset_after=-1)
            with self.assertRaises(ModelError):
                logic_cases.write_cases(params, d, [case])
            self.assertFalse(os.path.exists(os.path.join(d, "cases.txt")))

    def test_missing_or_garbled_record(self):
        with tempfile.TemporaryDirectory() as d:
            with open(logic.TEST_RECORD) as f:
                good = json.load(f)
            records = {"missing": None, "not json": "{\"corner\": ", "a key missing": dict(good),
                       "a garbled value": json.loads(json.dumps(good))}
            del records["a key missing"]["decision"]
            records["a garbled value"]["tank"]["c_ref"][3] = "lots"
            for what, body in records.items():
                with self.subTest(what):
                    path = os.path.join(d, what.replace(" ", "_") + ".json")
                    if body is not None:
                        with open(path, "w") as f:
                            f.write(body if isinstance(body, str) else json.dumps(body))
                    out = os.path.join(d, "out_" + what.replace(" ", "_"))
                    r = subprocess.run([sys.executable, os.path.join(HERE, "..", "model", "logic_cases.py"),
                                        path, out], capture_output=True, text=True)
                    self.assertNotEqual(r.returncode, 0)
                    self.assertIn("logic_cases: error", r.stderr)
                    self.assertFalse(os.path.exists(os.path.join(out, "cases.txt")))
            r = subprocess.run([sys.executable, os.path.join(HERE, "..", "model", "logic_cases.py"),
                                logic.TEST_RECORD, os.path.join(d, "s"), "--sigma-mv", "-1"],
                               capture_output=True, text=True)
            self.assertNotEqual(r.returncode, 0)
            self.assertIn("sigma", r.stderr)


class PlantedModelBench(unittest.TestCase):
    """The bench around the model on three of its cases, as written, then with one expectation
    altered in a copy: the comparison must bite."""

    @classmethod
    def setUpClass(cls):
        cls.tmp = tempfile.TemporaryDirectory()
        d = cls.tmp.name
        params = rtmodel.load_params(logic.TEST_RECORD)
        cls.params = params
        cases = logic_cases.case_list(params, logic_cases.SIGMA_MV * 1e-3)
        pick = ("bank32_lo_rec", "below_m3s", "reset_bank32_lo_p3s")
        cls.cases = [c for c in cases if c["name"] in pick]
        cls.names = [c["name"] for c in cls.cases]
        cls.folder = os.path.join(d, "cases")
        logic_cases.write_cases(params, cls.folder, cls.cases)
        cls.exe = os.path.join(d, "tb.vvp")
        logic.compile_tb(logic.RTL + [logic.MODEL_TB], cls.exe)

    @classmethod
    def tearDownClass(cls):
        cls.tmp.cleanup()

    def run_on(self, folder):
        text = logic.simulate(self.exe, "+cases=" + folder)
        return logic.parse_model_log(text, self.names), text

    def altered(self, fname, old, new):
        folder = os.path.join(self.tmp.name, "altered")
        if os.path.exists(folder):
            shutil.rmtree(folder)
        shutil.copytree(self.folder, folder)
        path = os.path.join(folder, fname)
        with open(path) as f:
            text = f.read()
        self.assertEqual(len(re.findall(old, text, re.M)), 1, old)
        with open(path, "w") as f:
            f.write(re.sub(old, new, text, flags=re.M))
        return folder

    def test_clean_then_planted(self):
        fails, _ = self.run_on(self.folder)
        self.assertEqual(fails, 0)
        # trial 5 of the first case with its decision flipped
        with open(os.path.join(self.folder, "case_00.txt")) as f:
            row = re.search(r"^5 (\d+) (\d+) (\d+) (\d+) ([01])$", f.read(), re.M)
        flipped = "5 %s %s %s %s %d" % (row.group(1), row.group(2), row.group(3), row.group(4), 1 - int(row.group(5)))
        fails, text = self.run_on(self.altered("case_00.txt", "^" + re.escape(row.group(0)) + "$", flipped))
        self.assertGreater(fails, 0)
        self.assertRegex(text, r"FAIL case 1 bank32_lo_rec: trial 5: ")
        self.assertNotRegex(text, r"FAIL case [23] ")
        # the final codes, the out-of-window case's cal_fail, the error's limit
        for fname, old, new, where in (
                ("case_02.txt", r"^final (\d+) (\d+) 0$", r"final \1 \2 1", "case 3 reset_bank32_lo_p3s: final"),
                ("case_01.txt", r"^kind out_window$", "kind in_window", "case 2 below_m3s: calibrated error"),
                ("case_00.txt", r"^error_pct \S+$", "error_pct 2.01", "case 1 bank32_lo_rec: calibrated error")):
            with self.subTest(where):
                fails, text = self.run_on(self.altered(fname, old, new))
                self.assertEqual(fails, 1, text)
                self.assertIn("FAIL " + where, text)

    def test_oracle_on_the_bench(self):
        # the logic's own finals pass the oracle; a fine code 12 codes off (twice the few codes),
        # a flipped flag and an unknown code fail it; the least margin is found in both orders
        _, text = self.run_on(self.folder)
        finals = []
        logic.parse_model_log(text, self.names, finals)
        lines, margin, bias = logic.judge_all(self.params, self.cases, finals)
        self.assertEqual(lines, [])
        self.assertGreater(margin, 0)
        self.assertLess(bias, 1e-3)           # equally lossy members: no pair bias
        b, f, flag = finals[0]
        for what, bad in (("fine", (b, str(int(f) + 12), flag)), ("flag", (b, f, "1")), ("unknown", ("x", f, flag))):
            with self.subTest(what):
                lines, _, _ = logic.judge_all(self.params, self.cases, [bad] + finals[1:])
                self.assertEqual(len(lines), 1, lines)
                self.assertTrue(lines[0].startswith("FAIL oracle case 1 bank32_lo_rec: "), lines)
        # the outside case's flag cleared
        lines, _, _ = logic.judge_all(self.params, self.cases, [finals[0], finals[1][:2] + ("0",), finals[2]])
        self.assertEqual(len(lines), 1, lines)
        self.assertIn("case 2 below_m3s", lines[0])
        # the least margin of two judged cases with unequal margins, in both orders
        a = (self.cases[0], (finals[0][0], str(int(finals[0][1]) + 5), finals[0][2]))
        b = (self.cases[2], finals[2])
        ma = logic.judge_all(self.params, [a[0]], [a[1]])[1]
        mb = logic.judge_all(self.params, [b[0]], [b[1]])[1]
        self.assertGreater(abs(ma - mb), 0.5)
        for x, y in ((a, b), (b, a)):
            self.assertEqual(logic.judge_all(self.params, [x[0], y[0]], [x[1], y[1]])[1], min(ma, mb))
        with self.assertRaises(BenchError):
            logic.judge_all(self.params, self.cases, finals[:2])

    def test_unreadable_case_stops_the_bench(self):
        # a garbled number and a missing case file: vvp stops, the bench did not run
        folder = self.altered("case_01.txt", r"^carrier_hz \S+$", "carrier_hz 1.8x9")
        with self.assertRaises(BenchError):
            self.run_on(folder)
        os.remove(os.path.join(folder, "case_02.txt"))
        with self.assertRaises(BenchError):
            self.run_on(folder)


if __name__ == "__main__":
    unittest.main()
