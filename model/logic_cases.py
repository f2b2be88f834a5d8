#!/usr/bin/env python3
"""logic_cases: the cases of the search logic's bench around the model (tests/tb_rt_search_model.sv).

Usage: python3 model/logic_cases.py RECORD FOLDER [--sigma-mv S]

RECORD is a parameter record of one corner (rtmodel.load_params). For each case the model's own
search (rtmodel.search, with the drive, the tank and the decision of the record, as model/bench.py
calls it) gives the expected trace of the 11 trials and the final codes; the case file holds the
tables the Icarus bench needs to take the same decisions from the logic's own outputs:

  C(b, f) and G(b, f), bypass on, at the carrier, for all 64 x 64 states (C_eff = C(b, f) + dc,
  dc = rho (C_chain(before) - C_chain(f)) on a fine-code change, as rtmodel.search), the chain's
  C per fine code, L, rho, the detector's (amplitude, VDET) points, the pedestal's (level,
  pedestal) points, the comparator's offset, the drive scale i_drv_a_per_v x a_cal_v; the
  amplitude is drive x |Z| at the carrier, |Z| = 1 / hypot(G, w C_eff - 1 / (w L)).

Cases (each a carrier and an offset):
  posP                    the carrier where the tank at (b, 32), bypass on, resonates at bank code
                          b = P (C linear between the two codes), P = 5.5, 6.5, ..., 57.5, at the
                          record's offset only
  edgeP                   the carrier that a pair sees at bank code P (oracle.Carrier.position:
                          about half a code below the resonance's code, the members' unequal
                          loss): P = 6.2, 6.8, 56.2, 56.8 at the record's offset only, and 7.7,
                          55.3 at each offset; with outP, both sides of the range that the search
                          centres (oracle.RANGE: 6.5 to 56.5)
  outP                    the carrier that resonates at bank code P = 4.0 or 61.0 (as posP),
                          outside the pairs' span, at each offset
  bankBB_lo / bankBB_hi   the same at b = BB - 0.5 -+ 0.3: both sides of the bank's boundaries
                          7/8, 15/16, ..., 55/56
  fineFF_lo / fineFF_hi   the same for the fine code at bank FINE_BANK: f = FF - 0.5 -+ 0.3
  below / above           3% below the lowest and above the highest resonance that any state
                          reaches (bypass on or off): outside the window, must raise cal_fail
  reset_bank32_lo         the carrier of bank32_lo with the reset pulled low for a clock after
                          trial RESET_AFTER (trials numbered from 0 as in rtl/rt_search.sv)
each but posP and the first edges at three comparator offsets: the record's own (rec), and it +3 sigma (p3s) and -3
sigma (m3s).

sigma: the comparator's input-referred mismatch sigma, 0.56 mV by default: rt_comp's own estimate
from its devices (Pelgrom, the kit's mismatch coefficient of about 5 mV um: 0.46 mV from the
preamplifier's pair, 0.1 mV from its loads, 0.3 mV from the StrongARM's pair through the
preamplifier's gain, in quadrature), as model/records.py takes it; an estimate, not a simulated
figure (no mismatch run of the comparator bench is on record). --sigma-mv sets another.

Also written: the calibrated error at the expected final codes, bypass off, |f_res / carrier - 1|
in %, for the bench to report and hold to 2% inside the window.

A trial whose comparator input lies within TIE_V of its threshold is a tie that the last bits of
rounding decide (the bench's $hypot is the C library's: over 20000 states and residues its
amplitude differed from Python's in about 1 of 200, by at most 2 units in the last place; the
detector's and the pedestal's interpolations agreed to the bit): such a case is refused, not
written. Exits non-zero, saying why, on a missing or garbled record, a tie, or a
folder it cannot write; the index (cases.txt) is written last, so a folder left half-written
holds no index.
"""
import argparse
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import oracle  # noqa: E402
import rtmodel  # noqa: E402
from rtmodel import ModelError  # noqa: E402

SIGMA_MV = 0.56             # rt_comp's Pelgrom estimate, not simulated (see above)
BANK_BOUNDARIES = (8, 16, 24, 32, 40, 48, 56)
SWEEP = tuple(k + 0.5 for k in range(5, 58))
EDGES_REC = (6.2, 6.8, 56.2, 56.8)          # pair positions: the range's edges -+ 0.3
EDGES_IN = (7.7, 55.3)                      # pair positions 1.2 inside (past the band at 3 sigma)
EDGES_OUT = (4.0, 61.0)                     # resonances' codes outside the pairs' span
FINE_BOUNDARIES = (16, 32, 48)
FINE_BANK = 26              # mid-range bank code whose neighbours differ from it in the two lowest
                            # bits only, so no major bank boundary mixes into the fine cases
SIDE = 0.3                  # codes either side of a half code
OUTSIDE = 0.03              # relative distance of the out-of-window carriers from the window
RESET_AFTER = 4             # the mid-calibration reset comes after this trial's decision
TIE_V = 1e-12               # least |comparator input - threshold| of a decided trial, V
NCODE = 64
FORMAT_CASE = "rt_search_model_case"
FORMAT_INDEX = "rt_search_model_cases"
VERSION = 1


class _Recorder:
    """A Decision that also keeps each trial's comparator input less its threshold."""

    def __init__(self, dec):
        self.dec = dec
        self.rho = dec.rho
        self.margins = []

    def cmp(self, a_first, a_second):
        c = self.dec.cmp(a_first, a_second)
        v1 = self.dec.vdet_of(a_first)
        held = v1 + float(np.interp(v1, self.dec.ped_lvl, self.dec.ped))
        self.margins.append(self.dec.vdet_of(a_second) - held - self.dec.offset)
        return c


def bank_carrier(tank, pos):
    return rtmodel.resonance_hz(tank.l_h, rtmodel.c_between(tank, pos, rtmodel.FMID))


def pair_carrier(params, pos):
    """The carrier that a pair sees at bank code pos (bisection on the resonance's code)."""
    tank, drive = params["tank"], drive_a(params)

    def seen(q):
        return oracle.Carrier(tank, params["decision"], drive, bank_carrier(tank, q)).position()

    lo, hi = pos - 3.0, pos + 3.0
    if not seen(lo) < pos < seen(hi):
        raise ModelError("no carrier puts the pair at bank code %g within 3 codes of it" % pos)
    for _ in range(40):
        mid = 0.5 * (lo + hi)
        lo, hi = (mid, hi) if seen(mid) < pos else (lo, mid)
    return bank_carrier(tank, 0.5 * (lo + hi))


def sweep(params):
    """(name, kind, carrier Hz) of the carriers at every half code and at the range's edges,
    for the record's offset alone."""
    return ([("pos%.1f" % p, "in_window", bank_carrier(params["tank"], p)) for p in SWEEP]
            + [("edge%.1f" % p, "in_window", pair_carrier(params, p)) for p in EDGES_REC])


def carriers(params):
    """(name, kind, carrier Hz) of the edge, boundary and out-of-window carriers."""
    tank = params["tank"]
    out = [("edge%.1f" % p, "in_window", pair_carrier(params, p)) for p in EDGES_IN]
    out += [("out%.1f" % p, "in_window", bank_carrier(tank, p)) for p in EDGES_OUT]
    for k in BANK_BOUNDARIES:
        for side, pos in (("lo", k - 0.5 - SIDE), ("hi", k - 0.5 + SIDE)):
            out.append(("bank%d_%s" % (k, side), "in_window",
                        rtmodel.resonance_hz(tank.l_h, rtmodel.c_between(tank, pos, rtmodel.FMID))))
    for k in FINE_BOUNDARIES:
        for side, pos in (("lo", k - 0.5 - SIDE), ("hi", k - 0.5 + SIDE)):
            out.append(("fine%d_%s" % (k, side), "in_window",
                        rtmodel.resonance_hz(tank.l_h, rtmodel.c_between(tank, FINE_BANK, pos))))
    caps = [tank.c(b, f, byp) for b in range(NCODE) for f in range(NCODE) for byp in (True, False)]
    out.append(("below", "out_window", rtmodel.resonance_hz(tank.l_h, max(caps)) * (1 - OUTSIDE)))
    out.append(("above", "out_window", rtmodel.resonance_hz(tank.l_h, min(caps)) * (1 + OUTSIDE)))
    return out


def case_list(params, sigma_v):
    """Every case: dicts of name, kind, carrier_hz, offset_v, reset_after (-1: none)."""
    if not (sigma_v > 0 and np.isfinite(sigma_v)):
        raise ModelError("sigma must be a positive number of volts, not %r" % (sigma_v,))
    off = params["decision"].offset
    offsets = (("rec", off), ("p3s", off + 3 * sigma_v), ("m3s", off - 3 * sigma_v))
    cs = carriers(params)
    cases = [dict(name="%s_rec" % name, kind=kind, carrier_hz=fc, offset_v=off, reset_after=-1)
             for name, kind, fc in sweep(params)]
    for tag, o in offsets:
        for name, kind, fc in cs:
            cases.append(dict(name="%s_%s" % (name, tag), kind=kind, carrier_hz=fc, offset_v=o,
                              reset_after=-1))
    fc = dict((n, f) for n, _, f in cs)["bank32_lo"]
    for tag, o in offsets:
        cases.append(dict(name="reset_bank32_lo_%s" % tag, kind="in_window", carrier_hz=fc, offset_v=o,
                          reset_after=RESET_AFTER))
    return cases


def drive_a(params):
    """The drive scale: the tone's current into T, i_drv_a_per_v x a_cal_v."""
    return params["a_cal_v"] * params["i_drv_a_per_v"]


def expected(params, carrier, offset):
    """The model's search at this carrier and offset: (b, f, cal_fail, trace, margins)."""
    tank, d = params["tank"], params["decision"]
    dec = _Recorder(rtmodel.Decision(d.amp, d.vdet, d.ped_lvl, d.ped, offset, d.rho))
    b, f, fail, trace = rtmodel.calibrate(tank, dec, drive_a(params), carrier)
    return b, f, fail, trace, dec.margins


def error_pct(tank, b, f, carrier):
    """The calibrated error at (b, f), bypass off: |f_res / carrier - 1| in %."""
    return 100 * abs(tank.f_res(b, f, bypass=False) / carrier - 1)


def _num(x):
    x = float(x)
    if not np.isfinite(x):
        raise ModelError("a table holds %r" % x)
    return repr(x)


class Tables:
    """The tables of one record shared by every case at one carrier (C and the chain are
    independent of the carrier; G may carry a slope in frequency)."""

    def __init__(self, tank):
        self.tank = tank
        self.cap = [[_num(tank.c(b, f, True)) for f in range(NCODE)] for b in range(NCODE)]
        self.chain = [_num(tank.c_chain(f, True)) for f in range(NCODE)]
        self._cond = {}

    def cond(self, carrier):
        if carrier not in self._cond:
            self._cond[carrier] = [[_num(self.tank.g(b, f, True, carrier)) for f in range(NCODE)]
                                   for b in range(NCODE)]
        return self._cond[carrier]


def case_text(params, case, tables):
    """One case file's text. Raises ModelError on a tie."""
    tank, d = params["tank"], params["decision"]
    fc, off = case["carrier_hz"], case["offset_v"]
    b, f, fail, trace, margins = expected(params, fc, off)
    worst = min(abs(m) for m in margins)
    if worst < TIE_V:
        k = [abs(m) for m in margins].index(worst)
        raise ModelError("case %s: trial %d is a tie (%.3g V from the threshold): rounding would "
                         "decide it" % (case["name"], k, worst))
    out = ["%s %d" % (FORMAT_CASE, VERSION),
           "name %s" % case["name"],
           "kind %s" % case["kind"],
           "reset_after_trial %d" % case["reset_after"],
           "carrier_hz %s" % _num(fc),
           "offset_v %s" % _num(off),
           "drive_a %s" % _num(drive_a(params)),
           "l_h %s" % _num(tank.l_h),
           "rho %s" % _num(d.rho),
           "detector %d" % d.amp.size]
    out += ["%s %s" % (_num(a), _num(v)) for a, v in zip(d.amp, d.vdet)]
    out.append("pedestal %d" % d.ped.size)
    out += ["%s %s" % (_num(a), _num(v)) for a, v in zip(d.ped_lvl, d.ped)]
    out.append("chain_c %d" % NCODE)
    out.append(" ".join(tables.chain))
    out.append("cap %d" % (NCODE * NCODE))
    out += [" ".join(row) for row in tables.cap]
    out.append("cond %d" % (NCODE * NCODE))
    out += [" ".join(row) for row in tables.cond(fc)]
    out.append("trace %d" % len(trace))
    for i, (first, second, c) in enumerate(trace):
        out.append("%d %d %d %d %d %d" % (i, first[0], first[1], second[0], second[1], c))
    out.append("final %d %d %d" % (b, f, int(fail)))
    out.append("error_pct %s" % _num(error_pct(tank, b, f, fc)))
    out.append("end")
    return "\n".join(out) + "\n", (b, f, fail, trace)


def write_cases(params, folder, cases):
    """Writes case_NN.txt for each case and the index cases.txt (last) into folder.
    Returns [(case, (b, f, cal_fail, trace))]."""
    if len(params["decision"].amp) > 256 or len(params["decision"].ped) > 256:
        raise ModelError("the detector's or the pedestal's table has more than 256 points (the bench's limit)")
    os.makedirs(folder, exist_ok=True)
    index = os.path.join(folder, "cases.txt")
    if os.path.exists(index):
        os.remove(index)
    tables = Tables(params["tank"])
    names, done = [], []
    for k, case in enumerate(cases):
        text, want = case_text(params, case, tables)
        fname = "case_%02d.txt" % k
        with open(os.path.join(folder, fname), "w") as f:
            f.write(text)
        names.append(fname)
        done.append((case, want))
    with open(index, "w") as f:
        f.write("%s %d\ncases %d\n%s\nend\n" % (FORMAT_INDEX, VERSION, len(names), "\n".join(names)))
    return done


def main(argv):
    ap = argparse.ArgumentParser(description="Writes the cases of the logic's bench around the model.")
    ap.add_argument("record", help="parameter record (JSON) of one corner")
    ap.add_argument("folder", help="folder to write the case files into")
    ap.add_argument("--sigma-mv", type=float, default=SIGMA_MV,
                    help="comparator mismatch sigma, mV (default %g: an estimate, not simulated)" % SIGMA_MV)
    a = ap.parse_args(argv[1:])
    if not a.sigma_mv > 0:
        print("logic_cases: error: --sigma-mv must be a positive number of mV, not %g" % a.sigma_mv,
              file=sys.stderr)
        return 1
    try:
        params = rtmodel.load_params(a.record)
        cases = case_list(params, a.sigma_mv * 1e-3)
        done = write_cases(params, a.folder, cases)
    except (ModelError, OSError) as e:
        print("logic_cases: error: %s" % e, file=sys.stderr)
        return 1
    for case, (b, f, fail, _) in done:
        print("%-22s %-10s %.6f GHz offset %+.2f mV -> bank %2d fine %2d cal_fail %d"
              % (case["name"], case["kind"], case["carrier_hz"] / 1e9, case["offset_v"] * 1e3, b, f, fail))
    print("cases = %d" % len(done))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
