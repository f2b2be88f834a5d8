#!/usr/bin/env python3
"""records: the model's records too long for CI, from its parameter records at each corner.

    python3 model/records.py OUT_MD PARAMS.json [PARAMS.json ...] [--sigma-mv S]
                             [--im3 VALUES.csv --run NAME] [--png-dir DIR]

Each PARAMS.json is a record that the model bench (model/bench.py) writes at one corner
(model_params.json in its run folder; the committed copies are in model/records/). For each corner
the model (model/rtmodel.py) calibrates:

- carriers across the whole window: N_SWEEP carriers evenly spaced in frequency between the
  resonances 1.2 codes inside the bank's clamp codes (fine code 32, bypass on, as the search sees
  the tank);
- both sides of every coarse boundary inside the clamps: for each bank code b from the low clamp
  plus one to the high clamp less two, carriers at b + 0.5 -+ 0.25 of a code (where the tank at
  fine 32 resonates);
- both sides of the fine code's major boundaries 15/16, 31/32 and 47/48 at the bank codes from
  the low clamp plus two to the high clamp less three (carriers at f + 0.5 -+ 0.25 of a fine
  code; the fine range reaches about +-0.75 of a bank code, so nearer the clamps the coarse
  balance crosses them);
- the comparator's offset forced to -3 sigma and +3 sigma (besides the record's own offset), over
  the same carriers, and the least pair spacing DB of the last pairs from 3 to 9 codes under those
  offsets (the logic uses 6);
- IM3 against the tone level, a chain of 8 and a single device of equal capacitance, at the bias
  of the fine code the tt carrier calibrates to (with --im3 and --run, the im3 bench's
  improvement at the corners of a whole run beside it).

The calibrated error of a carrier is f_res(b, f) / carrier - 1, f_res the tank's LC resonance with
the bypasses off (the state after calibration) at the codes the search ends on. Writes OUT_MD (a
Markdown record saying what it ran), and with --png-dir the datasheet's curves: frequency against
fine code for every bank code at each corner, the calibration error's histogram over carriers and
offsets, and IM3 against tone level (with the im3 bench's figures from --im3 beside the model's
curve). Exits non-zero, saying why, on a missing or garbled record.
"""
import argparse
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import rtmodel  # noqa: E402
from rtmodel import ModelError  # noqa: E402

N_SWEEP = 400
LIMIT_PCT = 2.0          # the specification's peak window, +-2% of the carrier
# The comparator's offset sigma: rt_comp's own estimate from its devices (Pelgrom, the kit's
# mismatch coefficient of about 5 mV um): 0.46 mV from the preamp's pair, 0.1 mV from its
# loads, 0.3 mV from the StrongARM's pair through the preamp's gain, 0.56 mV in quadrature.
# An estimate, not a simulated figure (no mismatch run of the comparator bench is on record).
SIGMA_MV = 0.56
TONE_LEVELS = (0.1, 0.2, 0.3, 0.4, 0.5, 0.6)
N_CHAIN = 8
DB_RANGE = range(3, 10)


class Model:
    """One corner's model: the tank, the decision and the drive, from a parameter record."""

    def __init__(self, path):
        self.p = rtmodel.load_params(path)
        self.path = path
        self.corner = self.p["corner"]
        self.tank = self.p["tank"]
        self.dec = self.p["decision"]
        self.scale = self.p["a_cal_v"] * self.p["i_drv_a_per_v"]

    def decision(self, offset):
        d = self.dec
        return rtmodel.Decision(d.amp, d.vdet, d.ped_lvl, d.ped, offset, d.rho)

    def f_search(self, b, f=32):
        """Where the tank resonates as the search sees it (bypass on) at a fractional bank code b
        or fine code f (one of them whole): C interpolated linearly between the neighbouring
        codes (rtmodel.c_between)."""
        c = rtmodel.c_between(self.tank, b, f)
        return rtmodel.resonance_hz(self.tank.l_h, c)

    def calibrate(self, fc, offset=None, db=rtmodel.DB):
        """The model's search at carrier fc -> (b, f, cal_fail, error %)."""
        t = self.tank
        dec = self.dec if offset is None else self.decision(offset)
        b, f, fail, _ = rtmodel.calibrate(t, dec, self.scale, fc, db=db)
        return b, f, fail, 100.0 * (t.f_res(b, f, bypass=False) / fc - 1.0)

    def window(self, db=rtmodel.DB):
        """The carriers the bank can centre without ending at a clamp (db and 63 - db): those
        whose balance (fine code 32) lies 1.2 codes or more inside the clamps (the coarse phase ends
        within half a code of the balance plus the pair's asymmetry, up to 0.8 of a code in
        tests/tb_rt_search.sv)."""
        return self.f_search(63 - db - 1.2), self.f_search(db + 1.2)


def carriers(m):
    lo, hi = m.window()
    if not lo < hi:
        raise ModelError("%s: the window is empty (%g to %g Hz)" % (m.corner, lo, hi))
    sweep = list(np.linspace(lo, hi, N_SWEEP))
    coarse = []
    for b in range(rtmodel.BLO + 1, rtmodel.BHI - 1):
        for d in (-0.25, 0.25):   # balances from BLO + 1.25 to BHI - 1.25
            coarse.append(m.f_search(b + 0.5 + d))
    fine = []
    for b in range(rtmodel.BLO + 2, rtmodel.BHI - 2):
        for fb in (15, 31, 47):
            for d in (-0.25, 0.25):
                fine.append(m.f_search(b, fb + 0.5 + d))
    return {"sweep": sweep, "coarse boundaries": coarse, "fine boundaries": fine}


def sweep_errors(m, freqs, offset=None, db=rtmodel.DB):
    errs, fails = [], 0
    for fc in freqs:
        b, f, fail, e = m.calibrate(fc, offset, db)
        fails += int(fail)
        errs.append(e)
    return np.array(errs), fails


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("out_md")
    ap.add_argument("params", nargs="+")
    ap.add_argument("--sigma-mv", type=float, default=SIGMA_MV)
    ap.add_argument("--png-dir")
    ap.add_argument("--im3", help="a whole run's values.csv (signoff's spec/values.csv): its rows "
                    "'im3' (the im3 bench's improvement, dB) are put beside the model's curve")
    ap.add_argument("--run", help="the name of that run (commit, date), required with --im3")
    a = ap.parse_args(argv)
    if not a.sigma_mv > 0:
        raise ModelError("--sigma-mv must be positive")
    models = [Model(p) for p in a.params]
    names = [m.corner for m in models]
    if len(set(names)) != len(names):
        raise ModelError("two records of one corner: %s" % names)
    sig = a.sigma_mv * 1e-3
    lines = ["# Model records: calibrated error, offsets, pair spacing, IM3 against tone level", "",
             "Generated by model/records.py (`make records`) from the model's parameter records "
             "(model bench, model/bench.py):", ""]
    for m in models:
        lines.append("- %s: %s (%s)" % (m.corner, os.path.relpath(m.path), m.p["about"]))
    lines += ["", "Model figures (model/rtmodel.py), not transistor runs. The calibrated error is the "
              "tank's LC resonance with the bypasses off at the codes the model's search ends on, "
              "against the carrier. The comparator's offset sigma is %.2f mV (%s)." % (
                  a.sigma_mv, "rt_comp's own Pelgrom estimate, not a simulated figure"
                  if a.sigma_mv == SIGMA_MV else "given on the command line"), ""]
    hist = {}
    lines += ["## Calibrated error over carriers", "",
              "| corner | carriers | window (GHz) | offset | worst low (%) | worst high (%) | "
              "mean (%) | outside +-2% | cal_fail |", "|---|---|---|---|---|---|---|---|---|"]
    worst_by_db = {}
    for m in models:
        cs = carriers(m)
        allf = cs["sweep"] + cs["coarse boundaries"] + cs["fine boundaries"]
        lo, hi = m.window()
        for lab, off in (("own %.3f mV" % (1e3 * m.dec.offset), None),
                         ("-3 sigma", m.dec.offset - 3 * sig), ("+3 sigma", m.dec.offset + 3 * sig)):
            errs, fails = sweep_errors(m, allf, off)
            hist.setdefault(m.corner, []).extend(errs.tolist())
            lines.append("| %s | %d | %.4f-%.4f | %s | %+.3f | %+.3f | %+.3f | %d | %d |" % (
                m.corner, len(allf), lo / 1e9, hi / 1e9, lab, errs.min(), errs.max(), errs.mean(),
                int(np.sum(np.abs(errs) > LIMIT_PCT)), fails))
        for kind in ("coarse boundaries", "fine boundaries"):
            errs, _ = sweep_errors(m, cs[kind])
            lines.append("| %s | %d (%s only) | | own | %+.3f | %+.3f | %+.3f | %d | |" % (
                m.corner, len(cs[kind]), kind, errs.min(), errs.max(), errs.mean(),
                int(np.sum(np.abs(errs) > LIMIT_PCT))))
        # the spacing study over the window of the widest spacing, so every DB sees the same carriers
        dlo, dhi = m.window(max(DB_RANGE))
        dfreqs = list(np.linspace(dlo, dhi, N_SWEEP // 4))
        for db in DB_RANGE:
            w = 0.0
            for off in (m.dec.offset - 3 * sig, m.dec.offset + 3 * sig):
                errs, _ = sweep_errors(m, dfreqs, off, db)
                w = max(w, float(np.abs(errs).max()))
            worst_by_db[(m.corner, db)] = w
    lines += ["", "## The last pairs' spacing under a 3-sigma offset", "",
              "Worst |calibrated error| (%%) over %d carriers across the window that the widest "
              "spacing leaves (clamps at %d and %d), with the offset at -3 and +3 sigma, against the "
              "pairs' least half-spacing DB (bank codes; the logic uses %d):"
              % (N_SWEEP // 4, max(DB_RANGE), 63 - max(DB_RANGE), rtmodel.DB), "",
              "| DB | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    for db in DB_RANGE:
        lines.append("| %d | " % db + " | ".join("%.3f" % worst_by_db[(c, db)] for c in names) + " |")
    # IM3 against tone level at the tt record (or the first)
    mt = next((m for m in models if m.corner == "tt"), models[0])
    _, fcal, _, _ = mt.calibrate(mt.p["f0_hz"])
    # the chain's gates sit on VDD18 and its channel (the taps) on VB: v = VDD18 - VB
    vgb = mt.p["vdd18_v"] - mt.tank.vb_of(fcal)
    lev = [(v,) + rtmodel.element_im3(mt.p["device"], vgb, v, N_CHAIN) for v in TONE_LEVELS]
    lines += ["", "## IM3 against tone level (model, %s)" % mt.corner, "",
              "Two equal tones 10 MHz apart across the element; a chain of %d anti-series devices "
              "and a single device of equal small-signal capacitance, at a gate-to-body bias of "
              "%.3f V (fine code %d at the carrier %.4f GHz). The model's chain is ideal: one "
              "device's C-V repeated, taps floating at RF, no well junctions, no mismatch, no "
              "driver or detector, so its improvement bounds the element's from above; the im3 "
              "bench's figures below are the transistors':" % (N_CHAIN, vgb, fcal,
                                                                mt.p["f0_hz"] / 1e9), "",
              "| tone (V) | chain (dBc) | single (dBc) | improvement (dB) |", "|---|---|---|---|"]
    for row in lev:
        lines.append("| %.2f | %.2f | %.2f | %.2f |" % row)
    if a.im3 and not a.run:
        raise ModelError("--im3 needs --run, the name of the run that wrote it")
    im3_pts = (a.run, read_im3(a.im3)) if a.im3 else None
    if im3_pts:
        lines += ["", "The im3 bench's improvement at 0.5 V a tone (%s): %s" % (
            im3_pts[0], ", ".join("%s %.2f dB" % kv for kv in im3_pts[1]))]
    with open(a.out_md, "w") as f:
        f.write("\n".join(lines) + "\n")
    if a.png_dir:
        plots(a.png_dir, models, hist, lev, im3_pts)
    print("records: wrote %s" % a.out_md)
    return 0


def read_im3(path):
    """signoff's values.csv (row,where,value,unit,netlist) -> [(where, value)] of the rows 'im3'
    at the corners (samples left out), in the file's order."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise ModelError("--im3: %s" % e)
    if not lines or lines[0].strip() != "row,where,value,unit,netlist":
        raise ModelError("--im3: %s does not start with signoff's values.csv header" % path)
    pts = []
    for n, line in enumerate(lines[1:], 2):
        w = line.split(",")
        if len(w) != 5:
            raise ModelError("--im3: line %d garbled: %r" % (n, line))
        if w[0] != "im3" or "sample" in w[1]:
            continue
        try:
            pts.append((w[1], float(w[2])))
        except ValueError:
            raise ModelError("--im3: line %d: not a number: %r" % (n, line))
    if not pts:
        raise ModelError("--im3: no row im3 in %s" % path)
    return pts


def plots(d, models, hist, lev, im3_pts):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    os.makedirs(d, exist_ok=True)
    fig, axs = plt.subplots(1, len(models), figsize=(3.2 * len(models), 3.0), sharey=True, dpi=90)
    axs = np.atleast_1d(axs)
    for ax, m in zip(axs, models):
        for b in range(64):
            ax.plot(range(64), [m.tank.f_res(b, f, bypass=False) / 1e9 for f in range(64)],
                    lw=0.5, color="C0" if b % 8 else "C3")
        ax.axhline(2.14, color="k", lw=0.6, ls="--")
        ax.set_title(m.corner, fontsize=9)
        ax.set_xlabel("fine code", fontsize=8)
        ax.tick_params(labelsize=7)
    axs[0].set_ylabel("tank resonance (GHz)", fontsize=8)
    fig.suptitle("Frequency against fine code, every bank code (red: multiples of 8); model",
                 fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(d, "freq_vs_code.png"))
    plt.close(fig)
    fig, ax = plt.subplots(figsize=(4.5, 3.0), dpi=90)
    for c, e in hist.items():
        ax.hist(e, bins=60, histtype="step", label=c)
    ax.axvline(-LIMIT_PCT, color="k", lw=0.6, ls="--")
    ax.axvline(LIMIT_PCT, color="k", lw=0.6, ls="--")
    ax.set_xlabel("calibrated error (%)", fontsize=8)
    ax.set_ylabel("carriers", fontsize=8)
    ax.set_title("Calibration error over carriers and offsets (model)", fontsize=8)
    ax.legend(fontsize=7)
    ax.tick_params(labelsize=7)
    fig.tight_layout()
    fig.savefig(os.path.join(d, "cal_error_hist.png"))
    plt.close(fig)
    fig, (ax, ax2) = plt.subplots(1, 2, figsize=(7.5, 3.0), dpi=90)
    lv = [r[0] for r in lev]
    ax.plot(lv, [r[1] for r in lev], "o-", label="chain of %d (model)" % N_CHAIN)
    ax.plot(lv, [r[2] for r in lev], "s-", label="single device (model)")
    ax.set_xlabel("tone amplitude across the element (V)", fontsize=8)
    ax.set_ylabel("IM3 (dBc)", fontsize=8)
    ax.set_title("IM3 against tone level", fontsize=8)
    ax.legend(fontsize=7)
    ax.tick_params(labelsize=7)
    ax2.plot(lv, [r[3] for r in lev], "o-", label="model (ideal chain)")
    if im3_pts:
        for k, (corner, v) in enumerate(im3_pts[1]):
            ax2.plot([0.5], [v], "x^v"[k % 3], ms=7, label="im3 bench, %s" % corner)
    ax2.set_xlabel("tone amplitude across the element (V)", fontsize=8)
    ax2.set_ylabel("improvement, single minus chain (dB)", fontsize=8)
    ax2.set_title("Improvement" + (" (bench: %s)" % im3_pts[0][:60] if im3_pts else ""), fontsize=6)
    ax2.set_ylim(0, None)
    ax2.legend(fontsize=6)
    ax2.tick_params(labelsize=7)
    fig.tight_layout()
    fig.savefig(os.path.join(d, "im3_vs_level.png"))
    plt.close(fig)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ModelError as e:
        print("records: error: %s" % e, file=sys.stderr)
        sys.exit(1)
