#!/usr/bin/env python3
"""logic: the search logic's Icarus benches, as one command bench (signoff/reactancetrim.toml).

Run by signoff at tt, in $SIGNOFF_DIR, with $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the cells the
bench lists). First the model's block decks (model/decks: tank, detector, comp, hold, settle,
filled and read by model/bench.py's functions) run one after another on this netlist and give
the tank and the decision (block_params); then, around rtl/rt_search.sv (iverilog -g2012, vvp):
- the reset test, tests/tb_rt_search_reset.sv, with its run of an unknown comparator;
- the bench around the model, tests/tb_rt_search_model.sv, on the cases that model/logic_cases.py
  writes from those parameters into model_cases/ (the comparator's sigma at logic_cases'
  default); its log is model_bench.log;
- the oracle (model/oracle.py) on each case's final codes as the logic left them: the best
  state of a brute-force look over the tank, a bound of a few fine codes plus the comparator's
  band, CAL_FAIL against the range the search centres;
and prints

    unknown_outputs     outputs of rt_search found X or Z, summed over the reset test's check
                        points (row logic_reset)
    failures            model_failures + oracle_failures + cmp_unknown_hidden (row logic_bench)
    model_failures      failed checks of the bench around the model, over all its cases
    oracle_failures     failed oracle checks, over all cases
    cmp_unknown_hidden  1 when the reset test's unknown comparator left the bank a number
    oracle_margin_codes the least (bound - error) over the judged cases, fine codes
    pair_bias_pct       the worst |f_res(balance) / f_res(best) - 1| over the judged cases, %:
                        how far a pair's balance puts the tank from the carrier (not judged)
    cases               the cases the bench around the model ran

Every line that either bench prints must parse. The figures are printed only when both benches
ran through: each compiled with no message, vvp ended normally, the end marker, the counts and
the listed lines agree; the reset test's DONE rose (the calibration ran through) or unknowns were
found; the bench around the model ran every case written, in order, by name; the oracle judged
at least one case inside the range. Exits non-zero, printing why, outside signoff, when a tool or
a block deck's output is missing, a deck fails, the cases cannot be written, the compile or a run
fails, or any line does not parse.
"""
import os
import re
import shutil
import subprocess
import sys


ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
RTL = [os.path.join(ROOT, "rtl", "rt_search.sv")]
RESET_TB = os.path.join(ROOT, "tests", "tb_rt_search_reset.sv")
MODEL_TB = os.path.join(ROOT, "tests", "tb_rt_search_model.sv")
# the stand-in record from the numbers of the model's tests, for the bench's own tests
TEST_RECORD = os.path.join(ROOT, "tests", "cases", "params_linear_tank.json")

sys.path.insert(0, os.path.join(ROOT, "model"))
import bench as model_decks  # noqa: E402  (model/bench.py: the block decks' fill, run and read)
import logic_cases  # noqa: E402
import oracle  # noqa: E402
import rtmodel  # noqa: E402
from rtmodel import ModelError  # noqa: E402


class BenchError(Exception):
    pass


_UNKNOWN = re.compile(r"^unknown: (.+) at (\d+(?:\.\d+)?) ns: (bank|fine|bypass|sample|latch|done|cal_fail) = ([01xzXZ]+)$")
_COUNT = re.compile(r"^(checkpoints|done_rose|unknown_outputs|cmp_unknown_hidden) = (\d+)$")
_END = "reset test complete"
# the line vvp prints at $finish
_FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\d+[munpf]?s\)$")


def _body_lines(text, what, end):
    """The lines of a bench's log before its end marker -> (number, stripped line, raw line).

    The log must end with the marker `end` and then vvp's $finish line, with nothing after
    either (blank lines aside); anything else, a missing marker included (raised once the lines
    are used up), raises BenchError naming the bench `what`."""
    ended = finished = False
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        if finished:
            raise BenchError("%s: line %d after $finish: %r" % (what, n, raw))
        if _FINISH.match(line):
            if not ended:
                raise BenchError("%s: $finish before the end marker (line %d)" % (what, n))
            finished = True
            continue
        if ended:
            raise BenchError("%s: line %d after the end marker: %r" % (what, n, raw))
        if line == end:
            ended = True
            continue
        yield n, line, raw
    if not ended:
        raise BenchError("%s: no end marker (the %s did not run through)"
                         % (what, "test" if what.endswith("test") else "bench"))


def parse_reset_log(text):
    """The reset test's output -> (unknown outputs, cmp_unknown_hidden). Raises BenchError."""
    if text is None or not text.strip():
        raise BenchError("reset test: no output")
    unknowns = 0
    counts = {}
    for n, line, raw in _body_lines(text, "reset test", _END):
        if _UNKNOWN.match(line):
            if counts:
                raise BenchError("reset test: an unknown listed after the counts (line %d)" % n)
            unknowns += 1
            continue
        m = _COUNT.match(line)
        if m:
            if m.group(1) in counts:
                raise BenchError("reset test: %s printed twice (line %d)" % (m.group(1), n))
            counts[m.group(1)] = int(m.group(2))
            continue
        raise BenchError("reset test: unparsed line %d: %r" % (n, raw))
    for key in ("checkpoints", "done_rose", "unknown_outputs", "cmp_unknown_hidden"):
        if key not in counts:
            raise BenchError("reset test: no %s line" % key)
    if counts["cmp_unknown_hidden"] not in (0, 1):
        raise BenchError("reset test: cmp_unknown_hidden = %d" % counts["cmp_unknown_hidden"])
    if counts["checkpoints"] < 1:
        raise BenchError("reset test: no check point was passed")
    if counts["done_rose"] not in (0, 1):
        raise BenchError("reset test: done_rose = %d" % counts["done_rose"])
    if counts["unknown_outputs"] != unknowns:
        raise BenchError("reset test: unknown_outputs = %d but %d unknowns listed"
                         % (counts["unknown_outputs"], unknowns))
    if counts["done_rose"] == 0 and unknowns == 0:
        raise BenchError("reset test: DONE never rose and nothing was unknown: the calibration "
                         "did not run through, so the test is incomplete")
    return unknowns, counts["cmp_unknown_hidden"]


_M_FAIL = re.compile(r"^FAIL case (\d+) (\S+): (.+)$")
_M_CASE = re.compile(r"^case (\d+) (\S+): (in_window|out_window), carrier (\d+\.\d+) GHz, "
                     r"offset ([+-]\d+\.\d+) mV, reset after trial (-1|\d+): bank ([0-9xzXZ]+) "
                     r"fine ([0-9xzXZ]+) cal_fail ([01xzXZ]), done at edge (-1|\d+); model bank (\d+) "
                     r"fine (\d+) cal_fail ([01]), error (\d+\.\d+)%$")
_M_COUNT = re.compile(r"^(cases|failures) = (\d+)$")
_M_END = "model bench complete"


def parse_model_log(text, names, finals=None):
    """The output of the bench around the model -> the number of failed checks.

    names: the cases written, in order; the bench must have run each, by name. finals: a list
    that receives each case's final (bank, fine, cal_fail) as printed (digits or x / z), in
    order. Raises BenchError."""
    if text is None or not text.strip():
        raise BenchError("model bench: no output")
    if not names:
        raise BenchError("model bench: no case was written")
    fails = 0
    seen = []                       # names of the cases whose summary line was read
    counts = {}
    for n, line, raw in _body_lines(text, "model bench", _M_END):
        m = _M_FAIL.match(line) or _M_CASE.match(line)
        if m:
            if counts:
                raise BenchError("model bench: a case's line after the counts (line %d)" % n)
            k, name = int(m.group(1)), m.group(2)
            if k != len(seen) + 1 or k > len(names) or name != names[k - 1]:
                raise BenchError("model bench: line %d names case %d %s, expected case %d %s"
                                 % (n, k, name, len(seen) + 1,
                                    names[len(seen)] if len(seen) < len(names) else "(none left)"))
            if m.re is _M_FAIL:
                fails += 1
            else:
                seen.append(name)
                if finals is not None:
                    finals.append((m.group(7), m.group(8), m.group(9)))
            continue
        m = _M_COUNT.match(line)
        if m:
            if m.group(1) in counts:
                raise BenchError("model bench: %s printed twice (line %d)" % (m.group(1), n))
            counts[m.group(1)] = int(m.group(2))
            continue
        raise BenchError("model bench: unparsed line %d: %r" % (n, raw))
    for key in ("cases", "failures"):
        if key not in counts:
            raise BenchError("model bench: no %s line" % key)
    if counts["cases"] != len(seen) or len(seen) != len(names):
        raise BenchError("model bench: %d cases written, %d run, cases = %d"
                         % (len(names), len(seen), counts["cases"]))
    if counts["failures"] != fails:
        raise BenchError("model bench: failures = %d but %d failed checks listed" % (counts["failures"], fails))
    return fails


def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError("%s is not on PATH" % name)
    return path


def compile_tb(sources, exe):
    """iverilog -g2012; any message from the compiler fails (a 'sorry' can change the meaning)."""
    for s in sources:
        if not os.path.isfile(s):
            raise BenchError("missing source %s" % s)
    r = subprocess.run([_tool("iverilog"), "-g2012", "-o", exe] + list(sources),
                       capture_output=True, text=True)
    msg = (r.stdout + r.stderr).strip()
    if r.returncode != 0 or msg or not os.path.isfile(exe):
        raise BenchError("iverilog failed (exit %d): %s" % (r.returncode, msg or "no output file"))


def simulate(exe, *plusargs):
    r = subprocess.run([_tool("vvp"), "-n", exe] + list(plusargs), capture_output=True, text=True)
    if r.returncode != 0 or r.stderr.strip():
        raise BenchError("vvp failed (exit %d): %s" % (r.returncode, (r.stderr or r.stdout)[-2000:]))
    return r.stdout


def reset_test(workdir):
    """-> (unknown outputs, cmp_unknown_hidden)."""
    exe = os.path.join(workdir, "tb_rt_search_reset.vvp")
    compile_tb(RTL + [RESET_TB], exe)
    text = simulate(exe)
    with open(os.path.join(workdir, "reset_test.log"), "w") as f:
        f.write(text)
    return parse_reset_log(text)


def drive_a(params):
    return params["a_cal_v"] * params["i_drv_a_per_v"]


def judge_all(params, cases, finals):
    """The oracle on each case's final codes -> (failure lines, least margin in fine codes)."""
    if len(finals) != len(cases):
        raise BenchError("oracle: %d final codes for %d cases" % (len(finals), len(cases)))
    lines, margin, bias = [], None, 0.0
    for k, (case, (b, f, flag)) in enumerate(zip(cases, finals), 1):
        try:
            fails, figs = oracle.judge(params["tank"], params["decision"], drive_a(params),
                                       case["carrier_hz"], case["offset_v"], b, f, flag)
        except ModelError as e:
            raise BenchError("oracle, case %d %s: %s" % (k, case["name"], e))
        lines += ["FAIL oracle case %d %s: %s" % (k, case["name"], m) for m in fails]
        if "err_codes" in figs:
            m = figs["bound_codes"] - figs["err_codes"]
            margin = m if margin is None else min(margin, m)
            bias = max(bias, abs(figs["pair_bias_pct"]))
    if margin is None:
        raise BenchError("oracle: no case inside the range was judged")
    return lines, margin, bias


def model_bench(workdir, params):
    """Writes the cases from the parameters, runs the bench around the model and the oracle
    -> (model failures, oracle failure lines, least margin, worst pair bias, cases)."""
    try:
        cases = logic_cases.case_list(params, logic_cases.SIGMA_MV * 1e-3)
        folder = os.path.join(workdir, "model_cases")
        logic_cases.write_cases(params, folder, cases)
    except ModelError as e:
        raise BenchError("model cases: %s" % e)
    exe = os.path.join(workdir, "tb_rt_search_model.vvp")
    compile_tb(RTL + [MODEL_TB], exe)
    text = simulate(exe, "+cases=" + folder)
    with open(os.path.join(workdir, "model_bench.log"), "w") as f:
        f.write(text)
    finals = []
    fails = parse_model_log(text, [c["name"] for c in cases], finals)
    lines, margin, bias = judge_all(params, cases, finals)
    return fails, lines, margin, bias, len(cases)


# the block decks the parameters need (model/bench.py's, in its order; no C-V)
BLOCK_DECKS = ("tank", "detector", "comp", "hold", "settle")


def block_params(workdir):
    """The tank and the decision at this corner from the model's block decks, run here one
    after another on $SIGNOFF_NETLIST by model/bench.py's block_params -> a parameter dict."""
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            raise BenchError("$%s is not set: run through signoff (signoff sim ... logic)" % name)
    vdd = float(os.environ["SIGNOFF_VDD"])
    # the top level names the compiled logic, which the tank deck loads: compile it here
    exe = os.path.join(workdir, "rt_search")
    compile_tb(RTL, exe)
    try:
        subs = model_decks.prepare(workdir, exe)
        p = model_decks.block_params(workdir, subs, BLOCK_DECKS)
    except model_decks.BenchError as e:
        raise BenchError("block decks: %s" % e)
    except ModelError as e:
        raise BenchError("block decks' parameters: %s" % e)
    return {"tank": p["tank"], "decision": p["decision"], "i_drv_a_per_v": p["i_drv"],
            "a_cal_v": model_decks.A_CAL, "vdd18_v": vdd}


def run_all(workdir, params=None):
    """-> the figures, name and value, in print order. params: None runs the block decks."""
    if params is None:
        params = block_params(workdir)
    unknown, hidden = reset_test(workdir)
    fails, lines, margin, bias, cases = model_bench(workdir, params)
    for line in lines:
        print("# " + line)
    return [("unknown_outputs", unknown),
            ("failures", fails + len(lines) + hidden),
            ("model_failures", fails),
            ("oracle_failures", len(lines)),
            ("cmp_unknown_hidden", hidden),
            ("oracle_margin_codes", margin),
            ("pair_bias_pct", bias),
            ("cases", cases)]


def main(argv):
    workdir = os.environ.get("SIGNOFF_DIR")
    try:
        if not workdir:
            raise BenchError("$SIGNOFF_DIR is not set: run through signoff (signoff sim ... logic)")
        os.makedirs(workdir, exist_ok=True)
        figs = run_all(workdir)
    except (BenchError, OSError) as e:
        print("logic: %s" % e, file=sys.stderr)
        return 1
    for name, v in figs:
        print(("%s = %.4f" if isinstance(v, float) else "%s = %d") % (name, v))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
