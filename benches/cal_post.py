"""cal_post: the cal command bench: the whole macro calibrating its own tank, then an .ac of its
core at the final codes, and the figures of both.

Under signoff (`command = "python3 benches/cal_post.py"`, no argument), at each corner and sample,
in $SIGNOFF_DIR: fills benches/cal.sp ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, the top level, the kit's
cells, the stimulus benches/whole_run.inc, the carrier: $SIGNOFF_F0 when --at f0 sets it) and
runs the transient; reads the logic's final levels bit by bit; then runs the .ac deck: the same
deck, so the same circuit and the same mismatch draw, with the logic's co-simulation and bridges
taken out (a co-simulation cannot be run twice in one ngspice run, and a second analysis after
the transient voids it) and the bridges' 17 outputs held by DC sources at the levels the logic
ended at (DONE at 0: the bench's timer reads it). The .ac deck first solves the operating point
with every logic output at 0, as the transient began, and refuses a difference from the
transient's (another circuit or draw); then T's impedance from a 1 A AC probe at the final levels.
With a folder as the only argument it reads that folder's files and prints the figures alone.

Files read (written by the decks):
    cal_sweep_info.txt  `name = value` lines: start of the steps, step length, source EMF
                        amplitude, time of DONE, carrier f0, the integration's step h, the tones
                        applied (the carrier's, then the 7 steps')
    cal_sweep.txt       wrdata of v(T) and v(RFOUT) at the transient's own points
    cal_codes.txt       `name = value` lines: VDD18, the logic's levels 1 ns before the steps
                        (the bank's and the fine code's bits, CAL_FAIL, BYPL, SMPL, LATCH,
                        DONE), and VB and VDD33's current at the transient's operating point
    cal_ac_op.txt       `name = value` lines: the .ac deck's VB and VDD33 current with every
                        logic output at 0, VB and the taps at the final levels
    cal_ac.txt          wrdata of the .ac at the final codes: T's impedance (1 A probe)

The transient integrates trapezoidally, and a tone applied at fs shows the continuous circuit at
tan(pi fs h) / (pi h) (tools/rtmeas.py unwarp); the deck applies each tone pre-warped. Each step's
frequency in the product's frame is taken from the record: unwarp of the applied tone on the
transient's own time steps in its window (rtmeas.seen_frequency), and a step whose frame lies
more than FRAME_TOL from f0 x (1 + k x 2.5%) is refused (a tone not pre-warped, a step other
than h, a pre-warp of the wrong sign). The amplitudes are taken at the tones applied (a
least-squares fit of the tone to the record's own points over whole periods of each step's last
8 ns: no interpolation, which would read the higher steps lower) and the resonance is fitted at the
frequencies seen (mapping each sample back; mapping a peak fitted at the applied tones back
reads 0.006 to 0.008% low). It refuses a value unless DONE came at least DONE_LEAD before the
steps. Prints

    peak_ghz       the calibrated tank peak, product's frame
    peak_err_pct   the peak against the carrier f0, in %
    peak_sim_ghz   the same fit at the tones applied: the peak in the transient's own frame
    gain_db        transducer gain at f0 (the step seen at f0), 50 ohm source EMF Vs into 50 ohm:
                   P_load / P_available = (|Vout|^2 / 2R) / (|Vs|^2 / 8R) = (2 |Vout| / |Vs|)^2
    vt_peak_v      the tone's amplitude at T at f0 (the calibration level, DR4)
    frame_err_pct  the largest step's frame error (seen against intended), in %
    bank_final, fine_final, cal_fail   read bit by bit (a bit between 20% and 80% of VDD18 is
                   refused)
    peak_ac_ghz    the .ac peak of T's impedance at the final codes (DR4)
    peak_ac_fit_ghz  the .ac's impedance at the 7 steps' frequencies, fitted as the transient is
    peak_vs_ac_pct   peak_ghz against peak_ac_ghz, in %

    ac_same_op_uv  the .ac deck's VB against the transient's at the same levels, in uV
    ac_ct_gap_mv   the largest gap between a tap and VB in the .ac's operating point (bypass
                   open: the taps' DC there is set by leakage, not held as in the transient)
and the transient's own: done_ns, power_mw, ct_guard_mv, ct_drift_mv, t_sweep_ns,
vb_pre_drift_mv (VB's move over the 100 ns before the release).

Exits non-zero, printing why, when a simulation fails or any input is missing or cannot be
measured.
"""
import math
import os
import re
import shutil
import subprocess
import sys
import time

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import rtmeas  # noqa: E402

F_MIN, F_MAX = 1.5e9, 3.0e9     # a carrier outside this is a garbled record, not a tank
STEPS = [-3, -2, -1, 0, 1, 2, 3]
SPACING = 0.025
TAIL = 8e-9
DONE_LEAD = 80e-9
FRAME_TOL = 1e-3                # 0.1%: a frame error above it moves the peak past its use
AC_POINTS_MIN = 31
SAME_OP_V = 1e-4                # the .ac deck's VB within 0.1 mV of the transient's start
SAME_OP_A = 1e-6                # and VDD33's current within 1 uA
HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
TRAN_FIGS = ["done_ns", "power_mw", "ct_guard_mv", "ct_drift_mv", "t_sweep_ns", "vb_pre_drift_mv"]
# the bridges' outputs in the top level, in the order of the logic's outputs
BRIDGE_OUT = ["lk5", "lk4", "lk3", "lk2", "lk1", "lk0", "lf5", "lf4", "lf3", "lf2", "lf1", "lf0",
              "lbyp", "lsmp", "llat", "ldone", "lfail"]
LEVEL_OF = dict(zip(BRIDGE_OUT, ["k5", "k4", "k3", "k2", "k1", "k0", "f5", "f4", "f3", "f2", "f1",
                                 "f0", "bypl", "smpl", "latch", None, "vfail"]))
ERROR_RE = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                      r"interrupted due to error|Timestep too small|no such command|Warning: mismatched|"
                      r"^Undefined parameter|Unable to open input file|Too (few|many) parameters|"
                      r"can not be reused|failed!", re.M)
AC_CONTROL = """.control
set num_threads=1
* the operating point the transient began from: every logic output at 0
@START@
op
let vb_op = v(xmac.xcore.vb)
let i33_op = i(v33)
print vb_op > cal_ac_op.txt
print i33_op >> cal_ac_op.txt
* the final levels, and T's impedance
@ALTERS@
alter @ipr[acmag] = 1
op
let vb_fin = v(xmac.xcore.vb)
let ct1_fin = v(xmac.xcore.ct1)
let ct2_fin = v(xmac.xcore.ct2)
let ct3_fin = v(xmac.xcore.ct3)
let ct4_fin = v(xmac.xcore.ct4)
print vb_fin >> cal_ac_op.txt
print ct1_fin >> cal_ac_op.txt
print ct2_fin >> cal_ac_op.txt
print ct3_fin >> cal_ac_op.txt
print ct4_fin >> cal_ac_op.txt
ac lin 61 @FA@ @FZ@
wrdata cal_ac.txt v(xmac.xcore.t)
.endc
.end
"""


class BenchError(Exception):
    """A simulation that failed or gave no usable output."""


BITS = ["k5", "k4", "k3", "k2", "k1", "k0", "f5", "f4", "f3", "f2", "f1", "f0"]
INFO = ["t_sw", "tseg", "acal", "t_done", "f0v", "hstep", "fsc"] + ["fs%d" % (i + 1) for i in range(len(STEPS))]


CODES = ["vdd18v", "vfail", "bypl", "smpl", "latch", "vdone", "vb_op", "i33_op"] + BITS


def read_codes(path):
    """(bank, fine, cal_fail) from cal_codes.txt, each bit rounded on its own."""
    v = rtmeas.read_named(path, CODES)
    vdd = v["vdd18v"]
    bank = rtmeas.code_from_bits([v[b] for b in BITS[:6]], vdd)
    fine = rtmeas.code_from_bits([v[b] for b in BITS[6:]], vdd)
    fail = rtmeas.code_from_bits([v["vfail"]], vdd)
    return bank, fine, fail


def read_ac(path, f0):
    """The .ac's frequencies and |Z| at T."""
    f, (zr, zi) = rtmeas.read_wrdata_complex(path)
    if len(f) < AC_POINTS_MIN:
        raise rtmeas.MeasureError("%s: %d points, expected at least %d" % (path, len(f), AC_POINTS_MIN))
    lo, hi = f0 * (1 + SPACING * STEPS[0]), f0 * (1 + SPACING * STEPS[-1])
    if not (f[0] <= lo * (1 + 1e-9) and f[-1] >= hi * (1 - 1e-9)):
        raise rtmeas.MeasureError("%s: the sweep %g to %g Hz does not span the steps" % (path, f[0], f[-1]))
    return f, [math.hypot(a, b) for a, b in zip(zr, zi)]


def analyse(d):
    """The figures of a run folder's files, as printed lines; raises MeasureError."""
    if not os.path.isdir(d):
        raise rtmeas.MeasureError("no run folder %s" % d)
    info = rtmeas.read_named(os.path.join(d, "cal_sweep_info.txt"), INFO)
    t_sw, t_seg, a_src, t_done, f0, h, f_cal = [info[k] for k in INFO[:7]]
    applied = [info[k] for k in INFO[7:]]
    if not (F_MIN <= f0 <= F_MAX):
        raise rtmeas.MeasureError("cal_sweep_info.txt: carrier %g Hz outside %g to %g" % (f0, F_MIN, F_MAX))
    if t_seg <= TAIL or a_src <= 0:
        raise rtmeas.MeasureError("cal_sweep_info.txt: step %g s or amplitude %g unusable" % (t_seg, a_src))
    if not (0 < t_done <= t_sw - DONE_LEAD):
        raise rtmeas.MeasureError("DONE at %g s, not %g s before the steps at %g s: "
                                  "the calibration had not ended" % (t_done, DONE_LEAD, t_sw))
    if abs(rtmeas.unwarp(f_cal, h) / f0 - 1) > FRAME_TOL:
        raise rtmeas.MeasureError("the calibration tone %g Hz at a step of %g s shows %g Hz, not the "
                                  "carrier %g Hz" % (f_cal, h, rtmeas.unwarp(f_cal, h), f0))
    t, (vt, vo) = rtmeas.read_wrdata(os.path.join(d, "cal_sweep.txt"), 2)
    seen, at, ao, frame_err = [], [], [], 0.0
    for i, (k, fs) in enumerate(zip(STEPS, applied)):
        want = f0 * (1 + SPACING * k)
        t1 = t_sw + (i + 1) * t_seg
        fk = rtmeas.seen_frequency(t, fs, t1 - TAIL, t1)
        err = fk / want - 1
        if abs(err) > FRAME_TOL:
            raise rtmeas.MeasureError("step %d: the tone %g Hz on the record's steps shows %g Hz, "
                                      "%+.3f%% from %g Hz" % (k, fs, fk, 100 * err, want))
        frame_err = max(frame_err, abs(err))
        seen.append(fk)
        at.append(abs(rtmeas.tone_fit(t, vt, fs, t1 - TAIL, t1)))
        ao.append(abs(rtmeas.tone_fit(t, vo, fs, t1 - TAIL, t1)))
    peak = rtmeas.resonance(seen, at)
    peak_sim = rtmeas.resonance(applied, at)
    i0 = STEPS.index(0)
    gain_db = 20 * math.log10(2 * ao[i0] / a_src)
    bank, fine, fail = read_codes(os.path.join(d, "cal_codes.txt"))
    fa, za = read_ac(os.path.join(d, "cal_ac.txt"), f0)
    peak_ac = rtmeas.peak_of_samples(fa, za)
    want = [f0 * (1 + SPACING * k) for k in STEPS]
    peak_ac_fit = rtmeas.resonance(want, [float(rtmeas.np.interp(w, fa, za)) for w in want])
    ops = rtmeas.read_named(os.path.join(d, "cal_codes.txt"), ["vb_op", "i33_op"])
    ac_op = rtmeas.read_named(os.path.join(d, "cal_ac_op.txt"), ["vb_op", "i33_op", "vb_fin", "ct1_fin",
                                                                "ct2_fin", "ct3_fin", "ct4_fin"])
    ct_gap = max(abs(ac_op["ct%d_fin" % i] - ac_op["vb_fin"]) for i in range(1, 5))
    dvb = abs(ac_op["vb_op"] - ops["vb_op"])
    if dvb > SAME_OP_V or abs(ac_op["i33_op"] - ops["i33_op"]) > SAME_OP_A:
        raise rtmeas.MeasureError("the .ac deck's operating point (VB %.6f V, VDD33 %.4g A) is not the "
                                  "transient's (%.6f V, %.4g A): another circuit or mismatch draw"
                                  % (ac_op["vb_op"], ac_op["i33_op"], ops["vb_op"], ops["i33_op"]))
    out = []
    for f, fs, a in zip(seen, applied, at):
        out.append("# step %.4f GHz (tone %.4f GHz): |v(T)| = %.5f V" % (f / 1e9, fs / 1e9, a))
    out.append("peak_ghz = %.5f" % (peak / 1e9))
    out.append("peak_err_pct = %.3f" % (100 * (peak / f0 - 1)))
    out.append("peak_sim_ghz = %.5f" % (peak_sim / 1e9))
    out.append("gain_db = %.3f" % gain_db)
    out.append("vt_peak_v = %.4f" % at[i0])
    out.append("frame_err_pct = %.4f" % (100 * frame_err))
    out.append("bank_final = %d" % bank)
    out.append("fine_final = %d" % fine)
    out.append("cal_fail = %d" % fail)
    out.append("peak_ac_ghz = %.5f" % (peak_ac / 1e9))
    out.append("peak_ac_fit_ghz = %.5f" % (peak_ac_fit / 1e9))
    out.append("peak_vs_ac_pct = %.3f" % (100 * (peak / peak_ac - 1)))
    out.append("ac_same_op_uv = %.2f" % (1e6 * dvb))
    out.append("ac_ct_gap_mv = %.3f" % (1e3 * ct_gap))
    return out


def env(name):
    v = os.environ.get(name)
    if not v:
        raise BenchError("$%s is not set: run through signoff" % name)
    return v


def fill(text, subs):
    for k, v in subs.items():
        text = text.replace("@%s@" % k, str(v))
    left = re.findall(r"@[A-Z0-9]+@", text)
    if left:
        raise BenchError("cal.sp: unfilled %s" % left)
    return text


def strip_logic(top):
    """The top level without the logic's co-simulation and bridges (A devices and their
    continuation lines); refused unless exactly the three are found."""
    out, cut, dropped = [], False, []
    for line in top.splitlines(True):
        if line.startswith("+") and cut:
            continue
        cut = bool(re.match(r"(?i)^a\w+\s", line))
        if cut:
            dropped.append(line.split()[0].upper())
            continue
        out.append(line)
    if sorted(dropped) != ["AIN", "ALOGIC", "AOUT"]:
        raise BenchError("the top level's A devices are %s, expected AIN, ALOGIC, AOUT" % dropped)
    return "".join(out)


def ac_deck(tran_deck, levels, vdd, f0):
    """The .ac deck: the transient's deck up to its control block, the bridges' outputs held by DC
    sources (at 0 first, then at the logic's final levels), a 1 A AC probe into T."""
    i = tran_deck.find("\n.control")
    if i < 0 or tran_deck.count("\n.control") != 1:
        raise BenchError("cal.sp: one control block expected")
    fixture = ["* the bridges' outputs held by DC sources; DONE's at 0 (the bench's timer reads it)"]
    alters = []
    for n in BRIDGE_OUT:
        fixture.append("VL%s xmac.%s 0 dc 0" % (n.upper(), n))
        lev = 0.0 if LEVEL_OF[n] is None else levels[LEVEL_OF[n]] * vdd
        alters.append("alter vl%s dc = %.6g" % (n, lev))
    fixture.append("IPR 0 xmac.xcore.t dc 0 ac 0")
    start = ["alter vl%s dc = 0" % n for n in BRIDGE_OUT]
    ctl = (AC_CONTROL.replace("@START@", "\n".join(start)).replace("@ALTERS@", "\n".join(alters))
           .replace("@FA@", "%.9g" % (f0 * (1 + SPACING * STEPS[0])))
           .replace("@FZ@", "%.9g" % (f0 * (1 + SPACING * STEPS[-1]))))
    return tran_deck[:i + 1] + "\n".join(fixture) + "\n" + ctl


def run_deck(d, name):
    with open(os.path.join(d, name + ".log"), "w") as log:
        rc = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=d, stdout=log, stderr=subprocess.STDOUT).returncode
    with open(os.path.join(d, name + ".log"), errors="replace") as f:
        text = f.read()
    bad = [m.group(0) for m in ERROR_RE.finditer(text)]
    if rc != 0 or bad:
        raise BenchError("%s.sp failed (exit %d): %s" % (name, rc, "; ".join(bad[:3]) or "see %s.log" % name))
    return text


def tran_figures(log):
    """The transient deck's own figures, each printed once as a number."""
    figs = []
    for name in TRAN_FIGS:
        vals = re.findall(r"(?m)^%s = (\S*)\s*$" % name, log)
        if len(vals) != 1:
            raise BenchError("cal.sp printed %s %d times" % (name, len(vals)))
        try:
            v = float(vals[0])
        except ValueError:
            raise BenchError("cal.sp printed %s = %r" % (name, vals[0]))
        if not math.isfinite(v):
            raise BenchError("cal.sp printed %s = %r" % (name, vals[0]))
        figs.append("%s = %s" % (name, vals[0]))
    return figs


def final_levels(path):
    """Each logic level 1 ns before the steps as 0 or 1 (refused between 20% and 80% of VDD18)."""
    v = rtmeas.read_named(path, CODES)
    vdd = v["vdd18v"]
    return {k: rtmeas.code_from_bits([v[k]], vdd) for k in BITS + ["vfail", "bypl", "smpl", "latch"]}, vdd


def run_bench():
    t0 = time.time()
    d = env("SIGNOFF_DIR")
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    pdk = env("PDK_ROOT")
    f0 = float(os.environ.get("SIGNOFF_F0") or 2.14e9)
    os.makedirs(d, exist_ok=True)
    logic = os.path.join(ROOT, "build", "rtl", "rt_search")
    if not os.path.isfile(logic):
        raise BenchError("%s is missing: make rtl" % logic)
    shutil.copy(logic, os.path.join(d, "rt_search"))
    with open(os.path.join(ROOT, "circuits", "reactancetrim.spice")) as f:
        top = f.read()
    if "$ROOT/build/rtl/rt_search" not in top:
        raise BenchError("circuits/reactancetrim.spice no longer names $ROOT/build/rtl/rt_search")
    top = top.replace("$ROOT/build/rtl/rt_search", "./rt_search")
    with open(os.path.join(d, "top.spice"), "w") as f:
        f.write(top)
    with open(os.path.join(d, "top_ac.spice"), "w") as f:
        f.write(strip_logic(top))
    if not os.environ.get("SPICE_USERINIT_DIR"):
        with open(os.path.join(d, ".spiceinit"), "w") as f:
            f.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n")
    stdcells = os.path.join(pdk, "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
    subs = {"HEADER": header, "NETLIST": netlist, "STDCELLS": stdcells, "F0": "%.9g" % f0,
            "STIM": os.path.join(HERE, "whole_run.inc")}
    with open(os.path.join(HERE, "cal.sp")) as f:
        deck = f.read()
    for stale in ("cal_codes.txt", "cal_sweep_info.txt", "cal_sweep.txt", "cal_ac.txt", "cal_ac_op.txt"):
        if os.path.exists(os.path.join(d, stale)):
            os.remove(os.path.join(d, stale))
    with open(os.path.join(d, "cal.sp"), "w") as f:
        f.write(fill(deck, dict(subs, TOP="top.spice")))
    log = run_deck(d, "cal")
    t_tran = time.time() - t0
    figs = tran_figures(log)
    levels, vdd = final_levels(os.path.join(d, "cal_codes.txt"))
    with open(os.path.join(d, "cal_ac.sp"), "w") as f:
        f.write(ac_deck(fill(deck, dict(subs, TOP="top_ac.spice")), levels, vdd, f0))
    run_deck(d, "cal_ac")
    lines = analyse(d)
    for line in figs + lines:
        print(line)
    print("# transient %.1f min, .ac %.1f min" % (t_tran / 60, (time.time() - t0 - t_tran) / 60))
    return 0


def main(argv):
    try:
        if len(argv) > 1:
            for line in analyse(argv[1]):
                print(line)
            return 0
        return run_bench()
    except (rtmeas.MeasureError, BenchError, ValueError, OSError) as e:
        print("cal_post: error: %s" % e)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
