#!/usr/bin/env python3
"""model: the command bench of the Python model (model/rtmodel.py) against the whole circuit.

Run by signoff once a corner (`[[bench]] name = "model"` in signoff/reactancetrim.toml), from the
project's root, with $SIGNOFF_DIR, $SIGNOFF_HEADER (models, temperature, vdd, vdd33) and
$SIGNOFF_NETLIST (the cells it lists: every analog block, rt_stack as extracted). It writes its
decks (model/decks/*.sp with the header, netlist and top level filled in) into $SIGNOFF_DIR and
runs ngspice there, at most two at once: the whole circuit in one, the block decks one after
another in the other. It writes no cache and reads nothing from another bench.

Block decks (the model's parameters, at this corner):
  tank      reactancetrim_core from DC code levels: L, and each state's C and G at T from T's
            impedance (.ac, 1 A probe), VB at each state, the driver's transfer at f0
  detector  rt_detector's VDET against the tone's amplitude at T
  comp      rt_comp's signed offset at VDET's common mode
  hold      rt_hold's signed pedestal (with the droop to the latch) against the level
  settle    the fine code's settling residue at the taps 45 ns after a 16-code step
  cv        one chain device's C-V (for IM3)
Whole circuit (whole.sp): the macro on transistors calibrating itself, logic acting (d_cosim),
with the cal bench's stimulus (benches/whole_run.inc: from its operating point, reset released at
t_rel, each tone pre-warped for the trapezoidal rule, so the run is in the product's frame); after
DONE the tone steps through 7 frequencies and the tank's peak is fitted as the cal bench's post
does it, at the frequencies the circuit saw.

Prints (name = number): freq_diff_pct (the row: |model / whole - 1| x 100 of the calibrated peak,
both in the product's frame: the model's tank read at the tone itself), model_peak_ghz,
whole_peak_ghz, the calibrated codes of both, how many of the 11 trials the model decides as the
transistors did, whole_peak_sim_ghz (the whole run's fit at the tones applied, the transient's
own frame), whole_frame_err_pct, done_ns, the parameters, and IM3 of the chain and of a single
device of equal capacitance at two 0.5 V tones (model; the table against the tone level is in
$SIGNOFF_DIR/model_im3_levels.txt). Writes the parameters to $SIGNOFF_DIR/model_params.json (the
record that model/records.py and the logic's bench read; `make model-params` copies them to
model/records/). Exits non-zero, saying why, when a simulation fails or an output is missing or
garbled.
"""
import math
import os
import re
import shutil
import subprocess
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "tools"))
import rtmeas  # noqa: E402
import rtmodel  # noqa: E402
from rtmodel import ModelError  # noqa: E402

F0 = 2.14e9
A_CAL = 0.045           # the whole run's source EMF (the cal bench's), V
STIM = os.path.join(ROOT, "benches", "whole_run.inc")   # the whole run's stimulus, the cal bench's
FRAME_TOL = 1e-3        # a step's frame error above 0.1% is refused (benches/cal_post.py)
STEPS = [-3, -2, -1, 0, 1, 2, 3]
SPACING = 0.025
TAIL = 8e-9
DONE_LEAD = 80e-9
TONE_LEVELS = (0.1, 0.2, 0.3, 0.4, 0.5)
N_CHAIN = 8
# tank states: (bank, fine, bypass); the first is the driver's transfer state
BANK_STATES = [(32, 32, 1), (0, 32, 1)] + [(1 << i, 32, 1) for i in range(6) if (1 << i) != 32] + [(63, 32, 1)]
FINE_CODES = [0, 8, 16, 24, 32, 40, 48, 56, 63]
FINE_ON = [(32, f, 1) for f in FINE_CODES if f != 32]
FINE_OFF = [(32, f, 0) for f in FINE_CODES]
STATES = BANK_STATES + FINE_ON + FINE_OFF
ERROR_RE = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                      r"interrupted due to error|Timestep too small|no such command|"
                      r"^Undefined parameter|Unable to open input file|Too (few|many) parameters", re.M)


class BenchError(Exception):
    pass


def env(name):
    v = os.environ.get(name)
    if not v:
        raise BenchError("$%s is not set: run through signoff" % name)
    return v


def fill(deck, out, subs):
    with open(os.path.join(HERE, "decks", deck)) as f:
        text = f.read()
    for k, v in subs.items():
        text = text.replace("@%s@" % k, str(v))
    left = re.findall(r"@[A-Z0-9]+@", text)
    if left:
        raise BenchError("%s: unfilled %s" % (deck, left))
    with open(out, "w") as f:
        f.write(text)


def start(d, name):
    log = open(os.path.join(d, name + ".log"), "w")
    return subprocess.Popen(["ngspice", "-b", name + ".sp"], cwd=d, stdout=log, stderr=subprocess.STDOUT), log


def finish(d, name, proc, log):
    rc = proc.wait()
    log.close()
    with open(os.path.join(d, name + ".log")) as f:
        text = f.read()
    bad = [m.group(0) for m in ERROR_RE.finditer(text)]
    if rc != 0 or bad:
        raise BenchError("%s.sp failed (exit %d): %s" % (name, rc, "; ".join(bad[:3]) or "see %s.log" % name))


def run(d, name):
    t = time.time()
    p, log = start(d, name)
    finish(d, name, p, log)
    return time.time() - t


def numbers(path, ncol, nmin=1):
    try:
        with open(path) as f:
            rows = [l.split() for l in f if l.strip()]
    except OSError as e:
        raise BenchError("cannot read %s: %s" % (path, e))
    out = []
    for r in rows:
        if len(r) != ncol:
            raise BenchError("%s: a row of %d fields, expected %d: %r" % (path, len(r), ncol, r))
        try:
            out.append([float(x) for x in r])
        except ValueError:
            raise BenchError("%s: not a number in %r" % (path, r))
    if len(out) < nmin:
        raise BenchError("%s: %d rows, expected at least %d" % (path, len(out), nmin))
    a = np.array(out)
    if not np.all(np.isfinite(a)):
        raise BenchError("%s: a value is not finite" % path)
    return a


def read_tank(d):
    """Per state: VB and T's impedance over the sweep; the driver's transfer at f0."""
    ops = numbers(os.path.join(d, "tank_op.txt"), 4, len(STATES))
    ac = numbers(os.path.join(d, "tank_ac.txt"), 3, 31 * len(STATES))
    if len(ops) != len(STATES) or len(ac) != 31 * len(STATES):
        raise BenchError("tank: %d states and %d .ac rows, expected %d and %d"
                         % (len(ops), len(ac), len(STATES), 31 * len(STATES)))
    freqs = ac[:31, 0]
    states, vb, ys = [], {}, {}
    for k, s in enumerate(STATES):
        if tuple(int(round(x)) for x in ops[k, :3]) != s:
            raise BenchError("tank: state %d is %r, expected %r" % (k, ops[k, :3], s))
        blk = ac[31 * k:31 * (k + 1)]
        if not np.allclose(blk[:, 0], freqs):
            raise BenchError("tank: state %r swept other frequencies" % (s,))
        z = blk[:, 1] + 1j * blk[:, 2]
        ys[s] = 1.0 / z
        vb[s] = ops[k, 3]
        states.append(s)
    rf = numbers(os.path.join(d, "tank_rf.txt"), 3, 1)
    if abs(rf[0, 0] / F0 - 1) > 1e-6:
        raise BenchError("tank: the driver's transfer is at %g Hz, not f0" % rf[0, 0])
    i0 = int(np.argmin(np.abs(freqs - F0)))
    if abs(freqs[i0] / F0 - 1) > 1e-6:
        raise BenchError("tank: f0 is not a point of the sweep")
    z0 = 1.0 / ys[STATES[0]][i0]
    i_drv = abs(complex(rf[0, 1], rf[0, 2]) / z0)    # A per volt of EMF into T
    return freqs, ys, vb, i_drv


def build_tank(freqs, ys, vb):
    l_h, caps, gs, gsl, f_mid, resid = rtmodel.fit_tank(freqs, ys)
    c0, g0, s0 = caps[(0, 32, 1)], gs[(0, 32, 1)], gsl[(0, 32, 1)]
    on = [(32, f, 1) for f in FINE_CODES]
    off = [(32, f, 0) for f in FINE_CODES]
    tank = rtmodel.Tank(
        l_h, FINE_CODES, [vb[s] for s in on], [caps[s] for s in on], [gs[s] for s in on],
        [caps[(1 << i, 32, 1)] - c0 for i in range(6)], [gs[(1 << i, 32, 1)] - g0 for i in range(6)],
        [caps[a] - caps[b] for a, b in zip(off, on)], byp_dg=[gs[a] - gs[b] for a, b in zip(off, on)],
        g_slope=[gsl[s] for s in on], bank_dgs=[gsl[(1 << i, 32, 1)] - s0 for i in range(6)],
        byp_dgs=[gsl[a] - gsl[b] for a, b in zip(off, on)], f_ref=f_mid)
    bank63 = tank.c(63, 32) - caps[(63, 32, 1)]
    return tank, resid, bank63, caps, gs


def prepare(d, logic):
    """The run folder for the decks: the compiled logic (path `logic`) copied in, the top level
    naming it, a .spiceinit; -> the substitutions every deck takes (header, netlist, cells, the
    tank deck's states)."""
    header, netlist, pdk = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), env("PDK_ROOT")
    os.makedirs(d, exist_ok=True)
    if not os.path.isfile(logic):
        raise BenchError("%s is missing: make rtl" % logic)
    if os.path.abspath(logic) != os.path.abspath(os.path.join(d, "rt_search")):
        shutil.copy(logic, os.path.join(d, "rt_search"))
    with open(os.path.join(ROOT, "circuits", "reactancetrim.spice")) as f:
        top = f.read()
    if "$ROOT/build/rtl/rt_search" not in top:
        raise BenchError("circuits/reactancetrim.spice no longer names $ROOT/build/rtl/rt_search")
    with open(os.path.join(d, "top.spice"), "w") as f:
        f.write(top.replace("$ROOT/build/rtl/rt_search", "./rt_search"))
    if not os.environ.get("SPICE_USERINIT_DIR"):
        with open(os.path.join(d, ".spiceinit"), "w") as f:
            f.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n")
    stdcells = os.path.join(pdk, "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
    return {"HEADER": header, "NETLIST": netlist, "TOP": "top.spice", "STDCELLS": stdcells,
            "F0": "%g" % F0, "SB": " ".join(str(x[0]) for x in STATES),
            "SF": " ".join(str(x[1]) for x in STATES), "SY": " ".join(str(x[2]) for x in STATES)}


BLOCK_DECKS = ("tank", "detector", "comp", "hold", "settle", "cv")


def block_params(d, subs, decks=BLOCK_DECKS):
    """Runs the block decks one after another in d -> dict: tank (rtmodel.Tank), decision
    (rtmodel.Decision), i_drv (A per volt of EMF into T), device (rtmodel.Varactor, or None
    without the cv deck), the detector's table, the hold's, the comparator's common mode, and
    the fit's residue, the bank's sum error and each deck's seconds."""
    need = ("tank", "detector", "comp", "hold", "settle")
    if tuple(decks[:5]) != need or not set(decks) <= set(BLOCK_DECKS):
        raise BenchError("block decks: %r, expected %r and optionally cv" % (decks, need))
    for stale in ("tank_op.txt", "tank_ac.txt", "hold_table.txt", "device_cv.txt", "comp_offset.txt",
                  "settle_residue.txt", "detector_table.txt"):
        if os.path.exists(os.path.join(d, stale)):
            os.remove(os.path.join(d, stale))
    times = {}
    for name in decks:
        if name == "comp":
            det = numbers(os.path.join(d, "detector_table.txt"), 2, 6)
            cm = float(np.interp(0.2, det[:, 0], det[:, 1]))
            fill("comp.sp", os.path.join(d, "comp.sp"), dict(subs, CM="%.4f" % cm))
        else:
            fill(name + ".sp", os.path.join(d, name + ".sp"), subs)
        times[name] = run(d, name)
    freqs, ys, vb, i_drv = read_tank(d)
    tank, resid, bank63, _caps, _gs = build_tank(freqs, ys, vb)
    hold = numbers(os.path.join(d, "hold_table.txt"), 2, 6)
    hold = hold[np.argsort(hold[:, 0])]
    offset = numbers(os.path.join(d, "comp_offset.txt"), 1, 1)[0, 0]
    rho = numbers(os.path.join(d, "settle_residue.txt"), 1, 1)[0, 0]
    dec = rtmodel.Decision(det[:, 0], det[:, 1], hold[:, 0], hold[:, 1], offset, rho)
    dev = None
    if "cv" in decks:
        cv = numbers(os.path.join(d, "device_cv.txt"), 2, 100)
        dev = rtmodel.Varactor(cv[:, 0], cv[:, 1])
    return {"tank": tank, "decision": dec, "i_drv": i_drv, "device": dev, "det": det, "hold": hold,
            "cm": cm, "offset": offset, "rho": rho, "resid": resid, "bank63": bank63, "times": times}


def peak_read(response, f0):
    """The peak of a response read as the whole-circuit run reads it: its amplitude at the 7
    frequency steps, fitted to a parallel resonator (tools/rtmeas.py)."""
    freqs = [f0 * (1 + SPACING * k) for k in STEPS]
    try:
        return rtmeas.resonance(freqs, [response(f) for f in freqs])
    except rtmeas.MeasureError as e:
        raise BenchError("reading the model's peak: %s" % e)


WHOLE_INFO = (["t_sw", "tseg", "acal", "t_done", "f0v", "trel", "hstep", "fsc"]
              + ["fs%d" % (i + 1) for i in range(len(STEPS))] + ["vdd18v"])


def bits_code(volts, vdd, what):
    try:
        return rtmeas.code_from_bits(volts, vdd)
    except rtmeas.MeasureError as e:
        raise BenchError("whole: %s: %s" % (what, e))


def whole_peak(d):
    """The whole run's calibrated peak in the product's frame (each step at the frequency the
    circuit saw on the record's own steps), its peak at the tones applied, the frame error, DONE
    from the release, the final codes and the 11 trials, each code read bit by bit."""
    try:
        info = rtmeas.read_named(os.path.join(d, "whole_info.txt"), WHOLE_INFO)
    except rtmeas.MeasureError as e:
        raise BenchError("whole: %s" % e)
    t_sw, t_seg, a_src, t_done, f0, t_rel, h, f_cal = [info[k] for k in WHOLE_INFO[:8]]
    applied = [info["fs%d" % (i + 1)] for i in range(len(STEPS))]
    vdd = info["vdd18v"]
    if not (0 < t_done <= t_sw - DONE_LEAD):
        raise BenchError("whole: DONE at %g s, not %g s before the steps at %g s" % (t_done, DONE_LEAD, t_sw))
    try:
        if abs(rtmeas.unwarp(f_cal, h) / f0 - 1) > FRAME_TOL:
            raise BenchError("whole: the calibration tone %g Hz at %g s shows %g Hz, not %g Hz"
                             % (f_cal, h, rtmeas.unwarp(f_cal, h), f0))
        t, (vt, _vo) = rtmeas.read_wrdata(os.path.join(d, "whole_sweep.txt"), 2)
        seen, amps, frame_err = [], [], 0.0
        for i, (k, fs) in enumerate(zip(STEPS, applied)):
            want = f0 * (1 + SPACING * k)
            t1 = t_sw + (i + 1) * t_seg
            fk = rtmeas.seen_frequency(t, fs, t1 - TAIL, t1)
            if abs(fk / want - 1) > FRAME_TOL:
                raise BenchError("whole: step %d shows %g Hz, not %g Hz" % (k, fk, want))
            frame_err = max(frame_err, abs(fk / want - 1))
            seen.append(fk)
            amps.append(abs(rtmeas.tone_fit(t, vt, fs, t1 - TAIL, t1)))
        peak = rtmeas.resonance(seen, amps)
        peak_sim = rtmeas.resonance(applied, amps)
    except rtmeas.MeasureError as e:
        raise BenchError("whole: %s" % e)
    final = numbers(os.path.join(d, "whole_final.txt"), 13, 1)[0]
    codes = (bits_code(final[0:6], vdd, "final bank"), bits_code(final[6:12], vdd, "final fine"),
             bits_code(final[12:13], vdd, "CAL_FAIL"))
    trials = []
    with open(os.path.join(d, "whole_trials.txt")) as f:
        for line in f:
            w = line.split()
            if len(w) != 28 or w[0] != "trial":
                raise BenchError("whole_trials.txt: garbled line %r" % line)
            try:
                v = [float(x) for x in w[2:]]
            except ValueError:
                raise BenchError("whole_trials.txt: not a number in %r" % line)
            n = int(w[1])
            what = "trial %d" % n
            trials.append((n, (bits_code(v[0:6], vdd, what), bits_code(v[6:12], vdd, what)),
                           (bits_code(v[12:18], vdd, what), bits_code(v[18:24], vdd, what)),
                           bits_code(v[24:25], vdd, what + " cmp"), v[25]))
    if len(trials) != 11:
        raise BenchError("whole: %d trials read, expected 11" % len(trials))
    return (peak, peak_sim, frame_err, h, (t_done - t_rel) * 1e9, codes, trials, seen, amps)


def main():
    t_start = time.time()
    d = env("SIGNOFF_DIR")
    vdd = float(env("SIGNOFF_VDD"))
    corner = env("SIGNOFF_CORNER")
    subs = dict(prepare(d, os.path.join(ROOT, "build", "rtl", "rt_search")), STIM=STIM)
    fill("whole.sp", os.path.join(d, "whole.sp"), subs)
    for stale in ("whole_trials.txt", "whole_info.txt", "whole_final.txt", "whole_sweep.txt"):
        if os.path.exists(os.path.join(d, stale)):
            os.remove(os.path.join(d, stale))
    # ---- the whole circuit in one slot, the block decks one after another in the other
    t_whole = time.time()
    pw, logw = start(d, "whole")
    try:
        p = block_params(d, subs)
    except BaseException:
        pw.kill()
        pw.wait()
        raise
    finish(d, "whole", pw, logw)
    times = dict(p["times"], whole=time.time() - t_whole)
    # ---- the parameters
    tank, dec, i_drv, dev = p["tank"], p["decision"], p["i_drv"], p["device"]
    det, hold, cm, offset, rho = p["det"], p["hold"], p["cm"], p["offset"], p["rho"]
    resid, bank63 = p["resid"], p["bank63"]

    # ---- the parameters as a record (model_params.json in the run folder)
    rtmodel.save_params(os.path.join(d, "model_params.json"), rtmodel.params_dict(
        corner, "model/bench.py at %s: the block decks' figures (tank .ac, detector, comparator, "
        "hold, settling, one device's C-V)" % corner, tank, dec, i_drv, A_CAL, F0, vdd, dev))

    # ---- (1) and (2): the model's calibration and the whole run's, both in the product's frame
    bm, fm, failm, trace = rtmodel.calibrate(tank, dec, A_CAL * i_drv, F0)
    f_model = peak_read(lambda fr: tank.response(bm, fm, fr, bypass=False), F0)
    f_model_lc = tank.f_res(bm, fm, bypass=False)
    # ---- the whole circuit
    f_whole, f_whole_sim, frame_err, h, done_ns, (bw, fw, failw), trials, sfreqs, samps = whole_peak(d)
    same = sum(1 for (fst, snd, c), tr in zip(trace, trials) if tr[3] == c and tr[1] == fst and tr[2] == snd)
    # the same codes through the model, to split the difference into decision and tank parts
    f_model_at_whole = peak_read(lambda fr: tank.response(bw, fw, fr, bypass=False), F0)
    # ---- (3) IM3 at the calibrated bias (bypass off: the taps at VB)
    v0 = vdd - tank.vb_of(fm)
    levels = []
    for a in TONE_LEVELS:
        levels.append((a,) + rtmodel.element_im3(dev, v0, a, N_CHAIN))
    with open(os.path.join(d, "model_im3_levels.txt"), "w") as f:
        f.write("# model, %s: IM3 against the tone level at T (two tones 10 MHz apart), chain of %d devices "
                "and a single device of equal capacitance, at Vgb %.4f V (fine code %d)\n"
                "# tone_v chain_dbc single_dbc improvement_db\n" % (corner, N_CHAIN, v0, fm))
        for row in levels:
            f.write("%.3f %.2f %.2f %.2f\n" % row)
    # ---- print
    for k, ((fst, snd, c), tr) in enumerate(zip(trace, trials)):
        print("# trial %2d: model (%2d,%2d)/(%2d,%2d) cmp %d | transistors (%2d,%2d)/(%2d,%2d) cmp %d, "
              "VDET - VHELD %.2f mV" % (k + 1, fst[0], fst[1], snd[0], snd[1], c,
                                        tr[1][0], tr[1][1], tr[2][0], tr[2][1], tr[3], tr[4]))
    for f, a in zip(sfreqs, samps):
        print("# whole circuit, step %.4f GHz: |v(T)| = %.5f V" % (f / 1e9, a))
    for row in levels:
        print("# model IM3 at %.2f V a tone: chain %.2f dBc, single %.2f dBc, improvement %.2f dB" % row)
    for k, v in sorted(times.items()):
        print("# %s deck: %.0f s" % (k, v))
    figs = [
        ("freq_diff_pct", 100 * abs(f_model / f_whole - 1)),
        ("model_peak_ghz", f_model / 1e9),
        ("whole_peak_ghz", f_whole / 1e9),
        ("model_lc_ghz", f_model_lc / 1e9),
        ("model_at_whole_codes_ghz", f_model_at_whole / 1e9),
        ("model_bank", bm), ("model_fine", fm), ("model_cal_fail", int(failm)),
        ("whole_bank", bw), ("whole_fine", fw), ("whole_cal_fail", failw),
        ("trials_same", same),
        ("whole_done_ns", done_ns),
        ("l_nh", tank.l_h * 1e9),
        ("c_fix_pf", tank.c_fix() * 1e12),
        ("bank_lsb_ff", tank.bank_dc[0] * 1e15),
        ("bank_all_ff", float(np.sum(tank.bank_dc)) * 1e15),
        ("bank63_sum_err_ff", bank63 * 1e15),
        ("fine_range_ff", tank.c_chain(63) * 1e15),
        ("bypass_off_mid_ff", float(np.interp(32, FINE_CODES, tank.byp_dc)) * 1e15),
        ("tank_fit_resid_pct", 100 * resid),
        ("drive_ma_per_v", i_drv * 1e3),
        ("det_slope_mv_per_pct", 1e3 * 0.2 * 0.01 * float(np.interp(0.2, det[:, 0], np.gradient(det[:, 1], det[:, 0])))),
        ("hold_ped_mv", 1e3 * float(np.interp(cm, hold[:, 0], hold[:, 1]))),
        ("comp_offset_mv", 1e3 * offset),
        ("settle_residue", rho),
        ("im3_chain_dbc", levels[-1][1]),
        ("im3_single_dbc", levels[-1][2]),
        ("im3_improvement_db", levels[-1][3]),
        ("whole_peak_sim_ghz", f_whole_sim / 1e9),
        ("whole_frame_err_pct", 100 * frame_err),
        ("whole_step_ps", h * 1e12),
        ("bench_s", time.time() - t_start),
    ]
    for name, v in figs:
        print("%s = %.6g" % (name, v))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ModelError) as e:
        print("model: error: %s" % e)
        sys.exit(1)
