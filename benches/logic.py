#!/usr/bin/env python3
"""logic: the search logic's Icarus benches, as one command bench (signoff/reactancetrim.toml).

Runs, in $SIGNOFF_DIR (or the folder given as the only argument, else a temporary one), both
around rtl/rt_search.sv (iverilog -g2012, vvp):
- the reset test, tests/tb_rt_search_reset.sv;
- the bench around the model, tests/tb_rt_search_model.sv, on the cases that model/logic_cases.py
  writes from the parameter record RECORD (below) into model_cases/ (the comparator's sigma at
  logic_cases' default); its log is model_bench.log;
and prints

    unknown_outputs   outputs of rt_search found X or Z, summed over the reset test's check points
    failures          failed checks of the bench around the model, over all its cases (row
                      logic_bench)
    cases             the cases the bench around the model ran

Every line that either bench prints must parse. The figures are printed only when both benches
ran through: each compiled with no message, vvp ended normally, the end marker, the counts and
the listed lines agree; the reset test's DONE rose (the calibration ran through) or unknowns were
found; the bench around the model ran every case written, in order, by name. Exits non-zero,
printing why, when a tool or the record is missing, the cases cannot be written, the compile or a
run fails, or any line does not parse.
"""
import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
RTL = [os.path.join(ROOT, "rtl", "rt_search.sv")]
RESET_TB = os.path.join(ROOT, "tests", "tb_rt_search_reset.sv")
MODEL_TB = os.path.join(ROOT, "tests", "tb_rt_search_model.sv")
# The parameter record the model's cases come from: the model's record at tt (model/bench.py's
# block decks through signoff, copied by `make model-params`)
RECORD = os.path.join(ROOT, "model", "records", "params_tt.json")
# the stand-in record from the numbers of the model's tests, for the bench's own tests
TEST_RECORD = os.path.join(ROOT, "tests", "cases", "params_linear_tank.json")

sys.path.insert(0, os.path.join(ROOT, "model"))
import logic_cases  # noqa: E402
import rtmodel  # noqa: E402
from rtmodel import ModelError  # noqa: E402


class BenchError(Exception):
    pass


_UNKNOWN = re.compile(r"^unknown: (.+) at (\d+(?:\.\d+)?) ns: (bank|fine|bypass|sample|latch|done|cal_fail) = ([01xzXZ]+)$")
_COUNT = re.compile(r"^(checkpoints|done_rose|unknown_outputs) = (\d+)$")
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
    """The reset test's output -> the number of unknown outputs. Raises BenchError."""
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
    for key in ("checkpoints", "done_rose", "unknown_outputs"):
        if key not in counts:
            raise BenchError("reset test: no %s line" % key)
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
    return unknowns


_M_FAIL = re.compile(r"^FAIL case (\d+) (\S+): (.+)$")
_M_CASE = re.compile(r"^case (\d+) (\S+): (in_window|out_window), carrier (\d+\.\d+) GHz, "
                     r"offset ([+-]\d+\.\d+) mV, reset after trial (-1|\d+): bank ([0-9xz]+) "
                     r"fine ([0-9xz]+) cal_fail ([01xz]), done at edge (-1|\d+); model bank (\d+) "
                     r"fine (\d+) cal_fail ([01]), error (\d+\.\d+)%$")
_M_COUNT = re.compile(r"^(cases|failures) = (\d+)$")
_M_END = "model bench complete"


def parse_model_log(text, names):
    """The output of the bench around the model -> the number of failed checks.

    names: the cases written, in order; the bench must have run each, by name. Raises BenchError."""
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
    exe = os.path.join(workdir, "tb_rt_search_reset.vvp")
    compile_tb(RTL + [RESET_TB], exe)
    text = simulate(exe)
    with open(os.path.join(workdir, "reset_test.log"), "w") as f:
        f.write(text)
    return parse_reset_log(text)


def model_bench(workdir, record=RECORD):
    """Writes the cases from the record, runs the bench around the model -> (failures, cases)."""
    try:
        params = rtmodel.load_params(record)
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
    return parse_model_log(text, [c["name"] for c in cases]), len(cases)


def run_all(workdir):
    unknown = reset_test(workdir)
    failures, cases = model_bench(workdir)
    return unknown, failures, cases


def main(argv):
    workdir = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    try:
        if workdir:
            os.makedirs(workdir, exist_ok=True)
            unknown, failures, cases = run_all(workdir)
        else:
            with tempfile.TemporaryDirectory() as d:
                unknown, failures, cases = run_all(d)
    except (BenchError, OSError) as e:
        print("logic: %s" % e, file=sys.stderr)
        return 1
    print("# model cases from %s" % os.path.relpath(RECORD, ROOT))
    print("unknown_outputs = %d" % unknown)
    print("failures = %d" % failures)
    print("cases = %d" % cases)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
