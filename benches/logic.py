#!/usr/bin/env python3
"""logic: the search logic's Icarus benches, as one command bench (signoff/reactancetrim.toml).

Runs, in $SIGNOFF_DIR (or the folder given as the only argument, else a temporary one):
- the reset test, tests/tb_rt_search_reset.sv around rtl/rt_search.sv (iverilog -g2012, vvp),
  and prints

    unknown_outputs   outputs of rt_search found X or Z, summed over the test's check points

Every line that the reset test prints must parse. A figure is printed only when the whole test
ran: it compiled with no message, vvp ended normally, the end marker, the counts and the listed
unknowns agree, and either DONE rose (the calibration ran through) or unknowns were found.
Exits non-zero, printing why, when a tool is missing, the compile or the run fails, or any line
does not parse.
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


class BenchError(Exception):
    pass


_UNKNOWN = re.compile(r"^unknown: (.+) at (\d+(?:\.\d+)?) ns: (bank|fine|bypass|sample|latch|done|cal_fail) = ([01xzXZ]+)$")
_COUNT = re.compile(r"^(checkpoints|done_rose|unknown_outputs) = (\d+)$")
_END = "reset test complete"
# the line vvp prints at $finish
_FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\d+[munpf]?s\)$")


def parse_reset_log(text):
    """The reset test's output -> the number of unknown outputs. Raises BenchError."""
    if text is None or not text.strip():
        raise BenchError("reset test: no output")
    unknowns = 0
    counts = {}
    ended = False
    finished = False
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        if finished:
            raise BenchError("reset test: line %d after $finish: %r" % (n, raw))
        if _FINISH.match(line):
            if not ended:
                raise BenchError("reset test: $finish before the end marker (line %d)" % n)
            finished = True
            continue
        if ended:
            raise BenchError("reset test: line %d after the end marker: %r" % (n, raw))
        if line == _END:
            ended = True
            continue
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
    if not ended:
        raise BenchError("reset test: no end marker (the test did not run through)")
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


def simulate(exe):
    r = subprocess.run([_tool("vvp"), "-n", exe], capture_output=True, text=True)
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


def main(argv):
    workdir = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    try:
        if workdir:
            os.makedirs(workdir, exist_ok=True)
            unknown = reset_test(workdir)
        else:
            with tempfile.TemporaryDirectory() as d:
                unknown = reset_test(d)
    except (BenchError, OSError) as e:
        print("logic: %s" % e, file=sys.stderr)
        return 1
    print("unknown_outputs = %d" % unknown)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
