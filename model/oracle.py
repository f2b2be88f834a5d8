"""oracle: the search logic's own judge, from the tank and the decision's blocks alone.

Nothing here follows the search's schedule (its steps, trials or clamps). For a carrier, Carrier
holds every state's resonance (bypasses on, the state the search compares in) and a pair's
detector difference d(b, f) = VDET(b + PAIR_DB, f) - VDET(b - PAIR_DB, f) at the carrier, for
every state whose members lie inside the bank (brute force over the 64 x 64 states).

best()      the state nearest the carrier, |f_res - carrier| least
balance()   the state of least |d|: the carrier as an ideal comparator sees it through a pair;
            the members differ in loss, so it is not best() (judge's pair_bias_pct)
position()  the carrier as a pair sees it, a fractional bank code at fine 32
judge()     one calibration's final codes (b, f, CAL_FAIL):
            - CAL_FAIL low when the position lies inside RANGE by more than the comparator's
              band (bank_band), high when outside by more, not judged in between;
            - inside: f0 and fq, the fractional fine codes at bank b where d falls through zero
              and through the comparator's threshold (the case's offset and the hold's
              pedestal); |f - f0| within FEW_FINE plus the band |fq - f0|, and fq within
              FEW_FINE of 0..63; an unknown code or flag fails.
Crossings are linear between codes; past a row's ends, along the fine code at the slope from
code 0 to 63, along the bank code on the line through the end and the code BANK_BASE in.
"""
import math

import numpy as np

from rtmodel import ModelError

NCODE = 64
FMID = 32
FEW_FINE = 6              # fine codes about the balance, besides the band: every 4th code ends
                          # the fine phase (2 either side), and the chain's settling residue on a
                          # pair's first member moves the last decisions by up to 2 more (ss_cold)
PAIR_DB = 6               # a pair's members, bank codes either side of the state
RANGE = (6.5, 56.5)       # the carriers the search centres: position, bank codes (datasheet)
BLO, BHI = PAIR_DB, NCODE - 1 - PAIR_DB     # states whose pair lies inside the bank
BANK_BASE = 2             # bank codes between the two points of a position past the pairs' span


class Carrier:
    """The tank's states at one carrier: f_res, and the pair difference d (V) of each state."""

    def __init__(self, tank, decision, drive_a, carrier):
        if not (carrier > 0 and math.isfinite(carrier)):
            raise ModelError("oracle: carrier %r is not a frequency" % (carrier,))
        self.tank, self.dec, self.fc = tank, decision, float(carrier)
        w = 2 * math.pi * carrier
        cap, g0, g1, f0, f1 = _tables(tank)
        g = g0 + (g1 - g0) * (carrier - f0) / (f1 - f0)     # G is linear in frequency
        self.fres = 1.0 / (2 * math.pi * np.sqrt(tank.l_h * cap))
        self.amp = drive_a / np.hypot(g, w * cap - 1.0 / (w * tank.l_h))
        self.vdet = _vdet(decision, self.amp)
        self.d = np.full((NCODE, NCODE), np.nan)
        self.d[BLO:BHI + 1] = self.vdet[BLO + PAIR_DB:] - self.vdet[:BHI + 1 - PAIR_DB]

    def best(self):
        k = int(np.argmin(np.abs(self.fres - self.fc)))
        return divmod(k, NCODE)

    def balance(self):
        k = int(np.nanargmin(np.abs(self.d)))
        return divmod(k, NCODE)

    def threshold(self, b, f, offset_v):
        """The comparator's threshold on d at (b, f): the offset and the hold's pedestal."""
        return offset_v + float(np.interp(self.vdet[b, f], self.dec.ped_lvl, self.dec.ped))

    def crossing(self, b, level):
        """The fractional fine code at bank b where d falls through level (linear between codes;
        beyond 0 and 63 at the slope from code 0 to 63); None where d does not fall from code 0
        to 63."""
        return _crossing(self.d[b], np.arange(NCODE, dtype=float), level)

    def bank_band(self, offset_v):
        """The comparator's threshold over d's step in the bank code at fine 32 next to the
        position, bank codes (for the range's edges)."""
        p = self.position()
        if not math.isfinite(p):
            return 0.0
        b = int(min(max(math.floor(p), BLO), BHI - 1))
        slope = self.d[b + 1, FMID] - self.d[b, FMID]
        return abs(self.threshold(b, FMID, offset_v) / slope)

    def position(self):
        """Where d at fine 32 falls through zero, bank codes BLO..BHI, or beyond them on the line
        through the end code and the code BANK_BASE in; -inf / +inf where that line does not
        fall."""
        col = self.d[BLO:BHI + 1, FMID]
        x = _crossing(col, np.arange(col.size, dtype=float), 0.0, base=BANK_BASE)
        if x is None:
            return -math.inf if col[0] <= 0 else math.inf
        return BLO + x


def _crossing(d, x, level, base=None):
    """x where d falls through level: the first fall between neighbours (linear), else past the
    end that d points to, on the line through that end and the point base in (the other end
    when base is None); None where that line does not fall."""
    s = d - level
    k = np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    if k.size:
        k = int(k[0])
        return x[k] + s[k] / (s[k] - s[k + 1]) * (x[k + 1] - x[k])
    if s[-1] > 0:
        i, j = -1, (0 if base is None else -1 - base)
    else:
        i, j = 0, (-1 if base is None else base)
    if not (d[i] - d[j]) * (x[i] - x[j]) < 0:
        return None
    return x[i] + (level - d[i]) * (x[i] - x[j]) / (d[i] - d[j])


_TABLES = {}


def _tables(tank):
    """C of every state and G at two frequencies, bypasses on (kept for the tank object)."""
    key = id(tank)
    if key not in _TABLES or _TABLES[key][0] is not tank:
        f0, f1 = 1.5e9, 3e9
        cap = np.array([[tank.c(b, f, True) for f in range(NCODE)] for b in range(NCODE)])
        g0 = np.array([[tank.g(b, f, True, f0) for f in range(NCODE)] for b in range(NCODE)])
        g1 = np.array([[tank.g(b, f, True, f1) for f in range(NCODE)] for b in range(NCODE)])
        _TABLES[key] = (tank, (cap, g0, g1, f0, f1))
    return _TABLES[key][1]


def _vdet(dec, a):
    """Decision.vdet_of over an array: the table inside, its end segments' lines beyond."""
    x, y = dec.amp, dec.vdet
    v = np.interp(a, x, y)
    v = np.where(a < x[0], y[0] + (a - x[0]) * (y[1] - y[0]) / (x[1] - x[0]), v)
    return np.where(a > x[-1], y[-1] + (a - x[-1]) * (y[-1] - y[-2]) / (x[-1] - x[-2]), v)


def _code(v, top):
    """An integer code 0..top as printed by a bench, or None (unknown)."""
    try:
        k = int(v)
    except (TypeError, ValueError):
        return None
    return k if 0 <= k <= top else None


def judge(tank, decision, drive_a, carrier, offset_v, bank, fine, cal_fail):
    """Failed checks (strings) of final codes bank, fine and flag cal_fail (as printed: digits,
    or x / z) -> (fails, figures)."""
    c = Carrier(tank, decision, drive_a, carrier)
    pos = c.position()
    if pos is None:
        raise ModelError("oracle: the pairs' difference does not fall with the bank code at fine 32")
    edge = c.bank_band(offset_v)
    figs = {"position": pos}
    b, f, flag = _code(bank, 63), _code(fine, 63), _code(cal_fail, 1)
    if flag is None:
        return ["cal_fail unknown (%s)" % cal_fail], figs
    inside = RANGE[0] + edge < pos < RANGE[1] - edge
    outside = pos < RANGE[0] - edge or pos > RANGE[1] + edge
    fails = []
    if outside and flag != 1:
        fails.append("the pair sees the carrier at bank code %.2f, outside %.1f..%.1f by more than "
                     "the band (%.2f), and no cal_fail" % (pos, RANGE[0], RANGE[1], edge))
    if not inside:
        return fails, figs
    if flag != 0:
        fails.append("the pair sees the carrier at bank code %.2f, inside %.1f..%.1f by more than the "
                     "band (%.2f), and cal_fail" % (pos, RANGE[0], RANGE[1], edge))
    if b is None or f is None:
        fails.append("final codes unknown (bank %s fine %s)" % (bank, fine))
        return fails, figs
    if not BLO <= b <= BHI:
        fails.append("final bank %d, outside the pairs' range %d..%d" % (b, BLO, BHI))
        return fails, figs
    f0 = c.crossing(b, 0.0)
    fq = c.crossing(b, c.threshold(b, f, offset_v))
    if f0 is None or fq is None:
        fails.append("the pair's difference does not fall with the fine code at bank %d" % b)
        return fails, figs
    band = abs(fq - f0)
    err = abs(f - f0)
    bb, fb = c.balance()
    nb, nf = c.best()
    figs.update(balance=(b, f0), err_codes=err, bound_codes=FEW_FINE + band, band_codes=band,
                pair_bias_pct=100 * (c.fres[bb, fb] / c.fres[nb, nf] - 1))
    if not -0.5 - FEW_FINE <= fq <= NCODE - 0.5 + FEW_FINE:
        fails.append("final bank %d balances the carrier, with the comparator's threshold, at fine "
                     "code %.1f, outside its range" % (b, fq))
    if not err <= FEW_FINE + band:
        fails.append("final (%d, %d) %.2f fine codes from the bank's balance at fine %.2f, bound %.2f "
                     "(band %.2f)" % (b, f, err, f0, FEW_FINE + band, band))
    return fails, figs
