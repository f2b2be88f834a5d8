#!/usr/bin/env python3
"""integration_check: how far a bench's transient integration moves a tank's resonance.

A transient at a fixed step warps an LC tank's frequency: trapezoidal integration maps the pole
s = -a + j wd to z = (1 + s h / 2) / (1 - s h / 2), gear's second order (BDF2) to the root of
(3 - 2 s h) z^2 - 4 z + 1 = 0 nearer 1, and the simulated tank rings at arg(z) / h. The cal bench
both searches and reads its peak inside such a transient, so its figures sit on that warp.

    python3 tools/integration_check.py benches/cal.sp

reads the bench's `.options method=...` (trap when absent, as in ngspice) and its `tran` line's
maximum step (a number, or `$&name` from `.csparam name = {param}` and `.param param = number`),
following the bench's `.include`s of benches/*.inc (`@STIM@` is benches/whole_run.inc), rings a
parallel RLC at 2.14 GHz (Q 20) in ngspice with both (tests/cases/ring_lc.sp), drives seven such
tanks with the steps' tones f0 x (1 + k x 2.5%), k = -3..3, pre-warped for that step and method
(tests/cases/driven_lc.sp; tools/rtmeas.py prewarp, trapezoidal only), fits their resonance at
the tones' intended frequencies, and prints

    step_ps       the step read from the bench
    ring_ghz      the simulated ring's frequency (10 periods between falling zero crossings)
    warp_pct      the ring against the exact damped frequency, in %
    theory_pct    the warp the method's own pole mapping gives at that step, in %
    frame_pct     the driven tanks' fitted peak against the tank's own (the error left in the
                  product's frame), in %

Exits non-zero, printing why, when the bench has no method or step it can read, when ngspice
fails, or when the ring cannot be measured.
"""
import cmath
import math
import os
import re
import subprocess
import sys
import tempfile

F0 = 2.14e9
Q = 20.0
C0 = 2e-12
HERE = os.path.dirname(os.path.abspath(__file__))
RING = os.path.join(HERE, "..", "tests", "cases", "ring_lc.sp")
DRIVEN = os.path.join(HERE, "..", "tests", "cases", "driven_lc.sp")
STIM = os.path.join(HERE, "..", "benches", "whole_run.inc")
STEPS = [-3, -2, -1, 0, 1, 2, 3]
sys.path.insert(0, HERE)
import rtmeas  # noqa: E402
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


class CheckError(Exception):
    """A bench or a ring that cannot be judged."""


def spice_number(text):
    """A SPICE number with an optional scale letter (f, p, n, u), in seconds."""
    m = re.fullmatch(r"([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([fpnu]?)s?", text.strip().lower())
    if not m:
        raise CheckError("cannot read the number %r" % text)
    return float(m.group(1)) * UNITS.get(m.group(2), 1.0)


def read_bench(path):
    """A bench's text with its `.include`s of benches/*.inc put in place."""
    def inline(m):
        target = m.group(1).strip()
        target = STIM if target == "@STIM@" else target.replace("$ROOT", os.path.join(HERE, ".."))
        if not (target.endswith(".inc") and os.path.basename(os.path.dirname(os.path.abspath(target))) == "benches"):
            return m.group(0)
        try:
            with open(target) as f:
                return f.read()
        except OSError as e:
            raise CheckError("cannot read the included %s: %s" % (target, e))
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise CheckError("cannot read %s: %s" % (path, e))
    return re.sub(r"(?im)^\s*\.include\s+(\S+)\s*$", inline, text)


def _param(deck_text, name):
    """The number a `.param name = number` gives (one definition)."""
    vals = re.findall(r"(?im)^\s*\.param\s+%s\s*=\s*(\S+)\s*$" % re.escape(name), deck_text)
    if len(vals) != 1:
        raise CheckError("expected one .param %s, found %d" % (name, len(vals)))
    return spice_number(vals[0])


def _step_word(deck_text, word):
    m = re.fullmatch(r"\$&(\w+)", word)
    if not m:
        return spice_number(word)
    cs = re.findall(r"(?im)^\s*\.csparam\s+%s\s*=\s*\{\s*(\w+)\s*\}\s*$" % re.escape(m.group(1)), deck_text)
    if len(cs) != 1:
        raise CheckError("expected one .csparam %s = {param}, found %d" % (m.group(1), len(cs)))
    return _param(deck_text, cs[0])


def bench_integration(deck_text):
    """(method, maximum step in s) of a deck's transient: its .options method (trap when absent)
    and its one `tran` line's fourth number (tstep tstop tstart tmax), else tstep; a word $&name
    is read through `.csparam name = {param}` and `.param param = number`."""
    methods = re.findall(r"(?im)^\s*\.options?\b.*\bmethod\s*=\s*(\w+)", deck_text)
    if len(set(m.lower() for m in methods)) > 1:
        raise CheckError("more than one integration method: %s" % methods)
    method = methods[0].lower() if methods else "trap"
    if method not in ("trap", "gear"):
        raise CheckError("unknown integration method %r" % method)
    trans = re.findall(r"(?im)^\s*\.?tran\s+(.+)$", deck_text)
    if len(trans) != 1:
        raise CheckError("expected one tran line, found %d" % len(trans))
    words = [w for w in trans[0].split() if not w.lower().startswith("uic")]
    if len(words) < 2:
        raise CheckError("tran line %r has no step" % trans[0])
    step = _step_word(deck_text, words[3] if len(words) >= 4 else words[0])
    if not (1e-13 <= step <= 1e-9):
        raise CheckError("step %g s outside 0.1 ps to 1 ns" % step)
    return method, step


def exact_pole(f0=F0, q=Q):
    """The parallel RLC's pole: -a + j wd with w0 = 2 pi f0, a = w0 / 2Q."""
    w0 = 2 * math.pi * f0
    a = w0 / (2 * q)
    return complex(-a, math.sqrt(w0 * w0 - a * a))


def theory_warp_pct(method, step, f0=F0, q=Q):
    """The method's ring frequency against the exact damped frequency, in %."""
    s = exact_pole(f0, q)
    h = step
    if method == "trap":
        z = (1 + s * h / 2) / (1 - s * h / 2)
    elif method == "gear":
        a, b, c = 3 - 2 * s * h, -4, 1
        d = cmath.sqrt(b * b - 4 * a * c)
        roots = [(-b + d) / (2 * a), (-b - d) / (2 * a)]
        z = min(roots, key=lambda r: abs(r - cmath.exp(s * h)))
    else:
        raise CheckError("unknown integration method %r" % method)
    return 100 * (cmath.phase(z) / h / s.imag - 1)


def ring_frequency(log_text):
    """The ring's frequency from the ring deck's printed `ring_hz = ...`."""
    vals = re.findall(r"(?m)^ring_hz\s*=\s*(\S+)\s*$", log_text)
    if len(vals) != 1:
        raise CheckError("the ring deck printed %d ring_hz lines" % len(vals))
    try:
        f = float(vals[0])
    except ValueError:
        raise CheckError("ring_hz %r is not a number" % vals[0])
    if not (0.5 * F0 < f < 1.5 * F0):
        raise CheckError("ring_hz %g far from the tank's %g" % (f, F0))
    return f


def simulate_ring(method, step):
    """Run tests/cases/ring_lc.sp with the method and step; returns the ring's frequency (Hz)."""
    with open(RING) as f:
        deck = f.read()
    deck = deck.replace("@METHOD@", method).replace("@STEP@", "%gp" % (step * 1e12))
    with tempfile.TemporaryDirectory() as d:
        path = os.path.join(d, "ring.sp")
        with open(path, "w") as f:
            f.write(deck)
        try:
            r = subprocess.run(["ngspice", "-b", path], cwd=d, capture_output=True, text=True,
                               timeout=120)
        except (OSError, subprocess.TimeoutExpired) as e:
            raise CheckError("ngspice did not run: %s" % e)
    if r.returncode != 0 or re.search(r"(?i)error|aborted|too small", r.stdout + r.stderr):
        raise CheckError("ngspice failed on the ring: %s" % (r.stdout + r.stderr)[-400:])
    return ring_frequency(r.stdout)


def simulate_frame(method, step, prewarp=True):
    """Drive seven tanks (tests/cases/driven_lc.sp) at the steps' tones, pre-warped for the method
    and step (trapezoidal only) or not; returns the resonance fitted at the intended frequencies
    against the tank's own, in %."""
    if prewarp and method != "trap":
        raise CheckError("the pre-warp is the trapezoidal rule's; %s has none" % method)
    want = [F0 * (1 + 0.025 * k) for k in STEPS]
    try:
        tones = [rtmeas.prewarp(f, step) if prewarp else f for f in want]
    except rtmeas.MeasureError as e:
        raise CheckError(str(e))
    with open(DRIVEN) as f:
        deck = f.read()
    deck = deck.replace("@METHOD@", method).replace("@STEP@", "%gp" % (step * 1e12))
    for i, fs in enumerate(tones):
        deck = deck.replace("@F%d@" % (i + 1), "%.12g" % fs)
    with tempfile.TemporaryDirectory() as d:
        path = os.path.join(d, "driven.sp")
        with open(path, "w") as f:
            f.write(deck)
        try:
            r = subprocess.run(["ngspice", "-b", path], cwd=d, capture_output=True, text=True, timeout=120)
        except (OSError, subprocess.TimeoutExpired) as e:
            raise CheckError("ngspice did not run: %s" % e)
        if r.returncode != 0 or re.search(r"(?i)error|aborted|too small", r.stdout + r.stderr):
            raise CheckError("ngspice failed on the driven tanks: %s" % (r.stdout + r.stderr)[-400:])
        try:
            t, vs = rtmeas.read_wrdata(os.path.join(d, "driven.txt"), len(STEPS))
            amps = [abs(rtmeas.tone_fit(t, v, fs, 28e-9, 40e-9)) for v, fs in zip(vs, tones)]
            peak = rtmeas.resonance(want, amps)
        except rtmeas.MeasureError as e:
            raise CheckError("driven tanks: %s" % e)
    return 100 * (peak / F0 - 1)     # a parallel RLC's |Z| peaks at 1 / (2 pi sqrt(LC))


def main(argv):
    if len(argv) != 2:
        print("usage: integration_check.py BENCH.sp")
        return 2
    try:
        method, step = bench_integration(read_bench(argv[1]))
        f = simulate_ring(method, step)
        frame = simulate_frame(method, step) if method == "trap" else None
    except CheckError as e:
        print("integration_check: error: %s" % e)
        return 1
    print("method = %s" % method)
    print("step_ps = %g" % (step * 1e12))
    print("ring_ghz = %.5f" % (f / 1e9))
    print("warp_pct = %.3f" % (100 * (f / (exact_pole().imag / (2 * math.pi)) - 1)))
    print("theory_pct = %.3f" % theory_warp_pct(method, step))
    if frame is not None:
        print("frame_pct = %.4f" % frame)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
