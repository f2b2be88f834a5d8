"""rtmodel: the Python model of reactancetrim's calibrated tuning and of its tuning element's IM3.

The model reads like its equations:

1. The tank. Seen from T it is a parallel resonator, Y(w) = G + j (w C - 1 / (w L)), with one
   inductance L for every state and a capacitance C(b, f) made of the fixed part, the bank's
   per-code capacitance and the chain's C-V against the fine code (through the DAC's VB):
       C(b, f) = C_fix + C_bank(b) + C_chain(VB(f)),   f_res = 1 / (2 pi sqrt(L C)).
   `Tank` holds these parts as the block simulations give them (`fit_tank` takes L and each
   state's C and G from the admittance at T).
2. The balanced search, step by step as rtl/rt_search.sv does it (`search`). Coarse phase on the
   bank with the fine code parked at 32: the estimate is the half-integer c = b + 0.5 from 31.5,
   each pair (b - D, b + D + 1) with D = max(step, 6); trials 0..5 move b by +-16, 10, 6, 4, 2, 1
   (b clamped to [6, 56]) and trial 6 ends the phase on b or b + 1. Fine phase with b held: pairs
   (b - 6, f) and (b + 6, f), f from 32 by +-16, 8, 4, 2, saturated to [0, 63]; cal_fail when b
   ends at 6 or 57. Each trial's decision (`Decision`): the first member's amplitude at T (the
   tank's response at the carrier) goes through the detector (VDET against the amplitude) and is
   held with the hold's pedestal; the second member's goes through the detector live; the
   comparator says 1 when VDET(second) - VHELD exceeds its offset. Each member's capacitance
   carries the settling residue of the code before it: C_eff = C(target) + rho (C(previous) -
   C(target)).
3. IM3 of the chain and of a single varactor of equal capacitance (`im3_dbc`, `chain_charge`):
   a chain of N anti-series devices (gates outside) under a voltage forced at T; every inner node
   (taps and inner gates) floats at RF, so by charge balance one charge q passes through every
   device, each pair adding u(q) - u(-q) to the voltage, where u(q) is the device's voltage change
   for a charge change q from its bias (its C-V integrated). Two tones 10 MHz apart: the charge
   is sampled over a grid of the two tones' phases (a memoryless element), and IM3 is the
   product at 2 w1 - w2 against the tone, in dBc of the element's current.

Every function raises ModelError on input it cannot use; nothing returns a default.
"""
import json
import math

import numpy as np


class ModelError(Exception):
    """Input the model cannot use: missing, garbled, or outside what it describes."""


# ---- constants of rtl/rt_search.sv
COARSE_STEPS = (16, 10, 6, 4, 2, 1, 0)   # the last coarse trial (step 0) ends on b or b + 1
FINE_STEPS = (16, 8, 4, 2)
DB = 6
BLO, BHI = DB, 63 - DB
BSTART = 31                               # c = b + 0.5 = 31.5 at reset
BMID = FMID = 32                          # the codes on the outputs after reset


def _finite(name, *xs):
    for x in xs:
        a = np.asarray(x, float)
        if a.size == 0 or not np.all(np.isfinite(a)):
            raise ModelError("%s: not a finite number (%r)" % (name, x))


def resonance_hz(l_h, c_f):
    """Resonance of an LC tank: f = 1 / (2 pi sqrt(L C))."""
    _finite("resonance", l_h, c_f)
    if l_h <= 0 or c_f <= 0:
        raise ModelError("resonance: L and C must be positive (L %g, C %g)" % (l_h, c_f))
    return 1.0 / (2 * math.pi * math.sqrt(l_h * c_f))


def fit_tank(freqs, admittances):
    """L common to every state, and each state's C and G, from the admittance at T.

    freqs: the frequencies (Hz) of the sweep; admittances: {state: complex Y at each frequency}.
    Im Y = w C_s - 1 / (w L) is fitted by least squares over all states at once (unknowns C_s
    and 1 / L); G_s is Re Y at the frequency nearest the sweep's middle. Returns
    (L, {state: C}, {state: G}, worst relative residual of Im Y)."""
    f = np.asarray(freqs, float)
    if f.ndim != 1 or f.size < 3 or not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise ModelError("fit_tank: need at least 3 positive frequencies")
    if len(set(f.tolist())) != f.size:
        raise ModelError("fit_tank: repeated frequency")
    states = list(admittances)
    if not states:
        raise ModelError("fit_tank: no state")
    w = 2 * math.pi * f
    n, m = len(states), f.size
    a = np.zeros((n * m, n + 1))
    y = np.zeros(n * m)
    for k, s in enumerate(states):
        ys = np.asarray(admittances[s], complex)
        if ys.shape != f.shape or not np.all(np.isfinite(ys)):
            raise ModelError("fit_tank: state %r has %s values for %d frequencies" % (s, ys.shape, m))
        a[k * m:(k + 1) * m, k] = w
        a[k * m:(k + 1) * m, n] = -1.0 / w
        y[k * m:(k + 1) * m] = ys.imag
    norm = np.abs(a).max(axis=0)
    sol, *_ = np.linalg.lstsq(a / norm, y, rcond=None)
    sol = sol / norm
    gamma = sol[n]
    if gamma <= 0 or np.any(sol[:n] <= 0):
        raise ModelError("fit_tank: the admittance does not fit a parallel LC (1/L %g)" % gamma)
    res = a @ sol - y
    scale = np.abs(np.tile(w, n) * np.repeat(sol[:n], m)).max()
    f_mid = 0.5 * (f[0] + f[-1])
    caps = {s: float(sol[k]) for k, s in enumerate(states)}
    gs, gslopes = {}, {}
    for s in states:
        slope, g = np.polyfit(f - f_mid, np.asarray(admittances[s], complex).real, 1)
        if not g > 0:
            raise ModelError("fit_tank: state %r has no loss (G %g): not a tank" % (s, g))
        gs[s], gslopes[s] = float(g), float(slope)
    return 1.0 / gamma, caps, gs, gslopes, f_mid, float(np.abs(res).max() / scale)


def bits6(code):
    """The six bits of a code 0..63, LSB first."""
    if int(code) != code or not 0 <= code <= 63:
        raise ModelError("code %r outside 0..63" % (code,))
    return [(int(code) >> i) & 1 for i in range(6)]


class Tank:
    """The tank at T: L, the fixed part, the bank's per-bit parts and the chain's C-V.

    l_h: inductance. c_ref, g_ref: C and G at the reference state (bank BMID, fine code
    codes[i]) for each fine code in `codes`, bypass on (the calibration state); so the chain's
    C-V against the fine code is in c_ref (its part above code 0 is c_ref - c_ref[0]).
    bank_dc, bank_dg: each bank bit's capacitance and conductance (LSB first), on against off.
    byp_dc, byp_dg: the capacitance and conductance with the bypasses off less on, at each code.
    vb: VB at each code (the DAC through its buffer); the chain's parts are interpolated in VB.
    g_slope, bank_dgs, byp_dgs: the conductances' slopes in frequency (S/Hz) about f_ref, in the
    same decomposition (zero when not given): G(freq) = G + slope x (freq - f_ref).
    """

    def __init__(self, l_h, codes, vb, c_ref, g_ref, bank_dc, bank_dg, byp_dc, byp_dg=None,
                 g_slope=None, bank_dgs=None, byp_dgs=None, f_ref=0.0):
        self.codes = np.asarray(codes, float)
        n = self.codes.size
        zn, z6 = np.zeros(n), np.zeros(6)
        byp_dg = zn if byp_dg is None else byp_dg
        g_slope = zn if g_slope is None else g_slope
        byp_dgs = zn if byp_dgs is None else byp_dgs
        bank_dgs = z6 if bank_dgs is None else bank_dgs
        _finite("Tank", l_h, codes, vb, c_ref, g_ref, bank_dc, bank_dg, byp_dc, byp_dg, g_slope,
                bank_dgs, byp_dgs, f_ref)
        for name, v in (("vb", vb), ("c_ref", c_ref), ("g_ref", g_ref), ("byp_dc", byp_dc),
                        ("byp_dg", byp_dg), ("g_slope", g_slope), ("byp_dgs", byp_dgs)):
            if np.asarray(v).shape != (n,):
                raise ModelError("Tank: %s has %d values for %d codes" % (name, np.asarray(v).size, n))
        if n < 2 or np.any(np.diff(self.codes) <= 0) or self.codes[0] > 0 or self.codes[-1] < 63:
            raise ModelError("Tank: the fine codes must rise and cover 0..63 (%r)" % (codes,))
        if len(bank_dc) != 6 or len(bank_dg) != 6 or len(bank_dgs) != 6:
            raise ModelError("Tank: six bank bits needed")
        if l_h <= 0 or np.any(np.asarray(c_ref) <= 0):
            raise ModelError("Tank: L and C must be positive")
        self.l_h = float(l_h)
        self.vb = np.asarray(vb, float)
        if np.any(np.diff(self.vb) <= 0):
            raise ModelError("Tank: VB must rise with the fine code (%r)" % (vb,))
        self.c_ref = np.asarray(c_ref, float)
        self.g_ref = np.asarray(g_ref, float)
        self.bank_dc = np.asarray(bank_dc, float)
        self.bank_dg = np.asarray(bank_dg, float)
        self.byp_dc = np.asarray(byp_dc, float)
        self.byp_dg = np.asarray(byp_dg, float)
        self.g_slope = np.asarray(g_slope, float)
        self.bank_dgs = np.asarray(bank_dgs, float)
        self.byp_dgs = np.asarray(byp_dgs, float)
        self.f_ref = float(f_ref)

    def vb_of(self, f):
        """VB at fine code f: the DAC's steps, interpolated between the simulated codes."""
        bits6(f)
        return float(np.interp(f, self.codes, self.vb))

    def _at(self, f, table):
        return float(np.interp(self.vb_of(f), self.vb, table))

    def _bank(self, b, parts):
        return float(np.dot(bits6(b), parts))

    def c_fix(self):
        """The fixed part: the capacitance with the bank at 0 and the fine code at 0, bypass on."""
        return float(self.c_ref[0] - self._bank(BMID, self.bank_dc))

    def c_chain(self, f, bypass=True):
        """The chain's capacitance above its value at code 0 (bypass on), from its C-V in VB."""
        c = self._at(f, self.c_ref - self.c_ref[0])
        if not bypass:
            c += self._at(f, self.byp_dc)
        return c

    def c(self, b, f, bypass=True):
        """C(b, f) = C_fix + C_bank(b) + C_chain(VB(f))."""
        return self.c_fix() + self._bank(b, self.bank_dc) + self.c_chain(f, bypass)

    def g(self, b, f, bypass=True, freq=None):
        """The tank's conductance at T, in the same decomposition, at freq (default f_ref)."""
        g = self._at(f, self.g_ref) + self._bank(b, self.bank_dg) - self._bank(BMID, self.bank_dg)
        s = self._at(f, self.g_slope) + self._bank(b, self.bank_dgs) - self._bank(BMID, self.bank_dgs)
        if not bypass:
            g += self._at(f, self.byp_dg)
            s += self._at(f, self.byp_dgs)
        return g + s * ((self.f_ref if freq is None else freq) - self.f_ref)

    def f_res(self, b, f, bypass=False):
        """The tank's resonance at (b, f); after calibration the bypasses are off."""
        return resonance_hz(self.l_h, self.c(b, f, bypass))

    def z_abs(self, freq, c, g):
        """|Z| of the parallel resonator at freq with capacitance c and conductance g."""
        w = 2 * math.pi * freq
        return 1.0 / math.hypot(g, w * c - 1.0 / (w * self.l_h))

    def response(self, b, f, freq, bypass=False):
        """|Z| at T at freq in state (b, f), with the conductance's slope."""
        return self.z_abs(freq, self.c(b, f, bypass), self.g(b, f, bypass, freq))


class Decision:
    """One trial's comparator decision from the blocks' figures.

    amp_v, vdet_v: the detector's VDET against the tone's amplitude at T (rising), interpolated;
    ped_lvl_v, ped_v: the hold's pedestal (VHELD after the hold against VDET at the close,
    signed, including the droop to the latch) against the level; offset_v: the comparator's
    signed threshold of V(INP) - V(INN); rho: the share of a fine-code step left at the sample
    and latch instants (settling residue)."""

    def __init__(self, amp_v, vdet_v, ped_lvl_v, ped_v, offset_v, rho):
        _finite("Decision", amp_v, vdet_v, ped_lvl_v, ped_v, offset_v, rho)
        self.amp = np.asarray(amp_v, float)
        self.vdet = np.asarray(vdet_v, float)
        if self.amp.shape != self.vdet.shape or self.amp.size < 2:
            raise ModelError("Decision: the detector needs at least two (amplitude, VDET) points")
        if np.any(np.diff(self.amp) <= 0) or np.any(np.diff(self.vdet) <= 0):
            raise ModelError("Decision: VDET must rise with the amplitude (%r, %r)" % (amp_v, vdet_v))
        self.ped_lvl = np.asarray(ped_lvl_v, float)
        self.ped = np.asarray(ped_v, float)
        if self.ped_lvl.shape != self.ped.shape or self.ped.size < 1 or np.any(np.diff(self.ped_lvl) <= 0):
            raise ModelError("Decision: the pedestal needs rising levels, one value each")
        if not 0 <= rho < 1:
            raise ModelError("Decision: the settling residue must lie in [0, 1), not %g" % rho)
        self.offset = float(offset_v)
        self.rho = float(rho)

    def vdet_of(self, a):
        """VDET at amplitude a (linear beyond the ends, by the end segments' slopes)."""
        x, y = self.amp, self.vdet
        if a < x[0]:
            return float(y[0] + (a - x[0]) * (y[1] - y[0]) / (x[1] - x[0]))
        if a > x[-1]:
            return float(y[-1] + (a - x[-1]) * (y[-1] - y[-2]) / (x[-1] - x[-2]))
        return float(np.interp(a, x, y))

    def cmp(self, a_first, a_second):
        """1 when the live VDET at the second member exceeds the held first by the offset."""
        v1 = self.vdet_of(a_first)
        held = v1 + float(np.interp(v1, self.ped_lvl, self.ped))
        return 1 if self.vdet_of(a_second) - held > self.offset else 0


def _sat6(v):
    return 0 if v < 0 else 63 if v > 63 else v


def _clampb(v, db=DB):
    """b's clamp in the coarse trials 0..5: [db, 62 - db], so that b + 1 stays within 63 - db."""
    return db if v < db else 62 - db if v > 62 - db else v


def trial_pair(i, b, f, db=DB):
    """The two members (bank, fine) of trial i with the register values b and f; db is the pair's
    least half-spacing (the logic's DB, 6)."""
    if i < len(COARSE_STEPS):
        d = max(COARSE_STEPS[i], db)
        return (_sat6(b - d), FMID), (_sat6(b + d + 1), FMID)
    return (_sat6(b - db), f), (_sat6(b + db), f)


def trial_next(i, b, f, c, db=DB):
    """b and f after trial i's decision c (1: the resonance lies above the pair's centre)."""
    if i == len(COARSE_STEPS) - 1:
        return (b + 1 if c else b), f
    if i < len(COARSE_STEPS):
        step = COARSE_STEPS[i]
        return _clampb(b + step if c else b - step, db), f
    step = FINE_STEPS[i - len(COARSE_STEPS)]
    return b, _sat6(f + step if c else f - step)


def search(amp_at, decision, c_at=None, db=DB):
    """The balanced search of rtl/rt_search.sv.

    amp_at(b, f, dc): the tone's amplitude at T with the tank at bank b, fine f, and a
    capacitance dc added (the settling residue); decision: a Decision. c_at(f): the chain's
    capacitance at fine code f (for the residue); without it there is no residue. db: the pairs'
    least half-spacing and the clamps' distance from the ends (the logic's DB, 6; other values
    for the records only).
    Returns (b, f, cal_fail, trace), trace a list of (first (b, f), second (b, f), cmp)."""
    if int(db) != db or not 1 <= db <= 16:
        raise ModelError("search: db %r outside 1..16" % (db,))
    b, f = BSTART, FMID
    prev = (BMID, FMID)
    trace = []

    def member(code, before):
        dc = 0.0
        if c_at is not None and code[1] != before[1]:
            dc = decision.rho * (c_at(before[1]) - c_at(code[1]))
        return amp_at(code[0], code[1], dc)

    for i in range(len(COARSE_STEPS) + len(FINE_STEPS)):
        first, second = trial_pair(i, b, f, db)
        a1 = member(first, prev)
        a2 = member(second, first)
        c = decision.cmp(a1, a2)
        trace.append((first, second, c))
        b, f = trial_next(i, b, f, c, db)
        prev = second
    return b, f, b in (db, 63 - db), trace


def c_between(tank, b, f):
    """C at a fractional bank code b or fine code f (bypass on): linear between the two codes."""
    b0, f0 = int(np.floor(b)), int(np.floor(f))
    b1, f1 = min(b0 + 1, 63), min(f0 + 1, 63)
    if b != b0 and f != f0:
        raise ModelError("c_between: only one of the codes may be fractional")
    if b != b0:
        return tank.c(b0, f0) + (b - b0) * (tank.c(b1, f0) - tank.c(b0, f0))
    return tank.c(b0, f0) + (f - f0) * (tank.c(b0, f1) - tank.c(b0, f0))


def calibrate(tank, decision, drive_a, carrier, db=DB, f_read=None):
    """The model's calibration at a carrier: the search of the logic on the tank's response,
    amplitude = drive_a x |Z| of state (b, f) with the bypasses on (and the settling residue on
    the chain's C). f_read: the frequency at which the tank is evaluated, default the carrier
    (model/bench.py gives the trapezoidal rule's effective frequency to compare with a whole run);
    the conductance is always taken at the carrier. Returns search()'s (b, f, cal_fail, trace)."""
    fr = carrier if f_read is None else f_read

    def amp_at(b, f, dc):
        return drive_a * tank.z_abs(fr, tank.c(b, f, True) + dc, tank.g(b, f, True, carrier))

    return search(amp_at, decision, lambda code: tank.c_chain(code, True), db=db)


# ---- 3. IM3 of the tuning element from the device's C-V

class Varactor:
    """One device's C-V, integrated to a charge: C (F) at gate-to-channel voltages v (V, rising)."""

    def __init__(self, v, c):
        _finite("Varactor", v, c)
        self.v = np.asarray(v, float)
        self.c = np.asarray(c, float)
        if self.v.shape != self.c.shape or self.v.size < 4 or np.any(np.diff(self.v) <= 0):
            raise ModelError("Varactor: need at least 4 rising voltages, one capacitance each")
        if np.any(self.c <= 0):
            raise ModelError("Varactor: capacitance must be positive")
        # charge: the exact integral of the C-V taken as linear between its points (so Q is
        # piecewise quadratic and C continuous)
        self.slope = np.diff(self.c) / np.diff(self.v)
        self.q = np.concatenate(([0.0], np.cumsum(0.5 * (self.c[1:] + self.c[:-1]) * np.diff(self.v))))

    def _q(self, v):
        v = np.asarray(v, float)
        k = np.clip(np.searchsorted(self.v, v, side="right") - 1, 0, self.v.size - 2)
        dv = v - self.v[k]
        return self.q[k] + self.c[k] * dv + 0.5 * self.slope[k] * dv * dv

    def charge(self, v):
        """Q(v); a voltage outside the C-V table is refused."""
        v = np.asarray(v, float)
        if np.any(v < self.v[0]) or np.any(v > self.v[-1]):
            raise ModelError("Varactor: swing %.3f..%.3f V outside the C-V's %.3f..%.3f V"
                             % (v.min(), v.max(), self.v[0], self.v[-1]))
        return self._q(v)

    def cap(self, v):
        return float(np.interp(v, self.v, self.c))

    def u(self, v0, dq):
        """The voltage change across the device for a charge change dq from its bias v0
        (Q rises with v: bisection)."""
        q = self._q(v0) + np.asarray(dq, float)
        if np.any(q < self.q[0]) or np.any(q > self.q[-1]):
            raise ModelError("Varactor: charge outside the C-V's range (swing too large)")
        lo = np.full(q.shape, self.v[0])
        hi = np.full(q.shape, self.v[-1])
        for _ in range(50):
            mid = 0.5 * (lo + hi)
            up = self._q(mid) < q
            lo = np.where(up, mid, lo)
            hi = np.where(up, hi, mid)
        return 0.5 * (lo + hi) - v0


def chain_charge(dev, v0, n, vt, scale=1.0):
    """Charge through a chain of n anti-series devices (n even, pairs sharing a floating tap),
    each device `scale` times dev, all at bias v0, for voltages vt across the chain.

    Charge balance at every floating inner node: one charge q passes through all devices; a pair
    adds u(q) - u(-q). Solved by bisection on q (the chain's voltage rises with q)."""
    if n < 2 or n % 2:
        raise ModelError("chain_charge: n must be even and at least 2 (n %r)" % (n,))
    vt = np.asarray(vt, float)
    npair = n // 2

    def volt(q):
        return npair * (dev.u(v0, q / scale) - dev.u(v0, -q / scale))

    q0 = float(dev._q(v0))
    qmax = scale * 0.999 * min(dev.q[-1] - q0, q0 - dev.q[0])
    if np.any(np.abs(vt) >= volt(qmax)):
        raise ModelError("chain_charge: swing %.3f V beyond what the C-V table holds" % np.abs(vt).max())
    lo = -qmax * np.ones_like(vt)
    hi = qmax * np.ones_like(vt)
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        up = volt(mid) < vt
        lo = np.where(up, mid, lo)
        hi = np.where(up, hi, mid)
    return 0.5 * (lo + hi)


def im3_dbc(charge_of, amp, m=64):
    """IM3 of an element whose charge is charge_of(v) for a voltage v (from its bias), under two
    equal tones of peak amp: the charge's product at 2 w1 - w2 against its tone at w1, in dBc
    (the current's ratio, the tones 10 MHz apart at 2.14 GHz differing by 0.5%: taken as equal).
    Sampled over an m x m grid of the two tones' phases (exact for a memoryless element)."""
    if not (amp > 0) or m < 16:
        raise ModelError("im3_dbc: amplitude must be positive and the grid at least 16")
    th = 2 * math.pi * np.arange(m) / m
    t1, t2 = np.meshgrid(th, th, indexing="ij")
    return im3_of_grid(charge_of(amp * (np.cos(t1) + np.cos(t2))))


def im3_of_grid(q):
    """IM3 (dBc) from an element's charge sampled over an m x m grid of the two tones' phases
    (first index the tone at w1): the worse of the products at 2 w1 - w2 and 2 w2 - w1 against
    the mean of the two tones."""
    q = np.asarray(q, float)
    if q.ndim != 2 or q.shape[0] != q.shape[1] or q.shape[0] < 16 or not np.all(np.isfinite(q)):
        raise ModelError("im3_of_grid: need a finite square grid of at least 16 x 16")
    m = q.shape[0]
    spec = np.fft.fft2(q) / (m * m)
    fund = 0.5 * (abs(spec[1, 0]) + abs(spec[0, 1]))
    prod = max(abs(spec[2, m - 1]), abs(spec[m - 1, 2]))
    if fund <= 0 or prod <= 1e-10 * fund:
        raise ModelError("im3_of_grid: no tone, or no product above rounding (a linear or empty element)")
    return 20 * math.log10(prod / fund)


def element_im3(dev, v0, amp, n=8):
    """IM3 (dBc) of a chain of n devices and of a single device of equal small-signal capacitance
    (scale 1/n of one device, its whole swing across it), both at bias v0, and the improvement
    (single minus chain, dB)."""
    chain = im3_dbc(lambda v: chain_charge(dev, v0, n, v), amp)
    q0 = float(dev._q(v0))
    single = im3_dbc(lambda v: (dev.charge(v0 + v) - q0) / n, amp)
    return chain, single, single - chain


# ---- the model's parameters as a record (JSON), written by model/bench.py at a corner

TANK_KEYS = ("l_h", "codes", "vb", "c_ref", "g_ref", "bank_dc", "bank_dg", "byp_dc", "byp_dg",
             "g_slope", "bank_dgs", "byp_dgs", "f_ref")
DECISION_KEYS = ("amp_v", "vdet_v", "ped_lvl_v", "ped_v", "offset_v", "rho")
PARAM_KEYS = ("corner", "about", "tank", "decision", "i_drv_a_per_v", "a_cal_v", "f0_hz", "vdd18_v",
              "device_cv")


def _plain(x):
    a = np.asarray(x, float)
    return float(a) if a.ndim == 0 else [float(v) for v in a]


def params_dict(corner, about, tank, decision, i_drv, a_cal, f0, vdd18, dev):
    """The parameters of one corner as plain numbers (for save_params)."""
    return {
        "corner": str(corner), "about": str(about),
        "tank": {"l_h": tank.l_h, "codes": _plain(tank.codes), "vb": _plain(tank.vb),
                 "c_ref": _plain(tank.c_ref), "g_ref": _plain(tank.g_ref),
                 "bank_dc": _plain(tank.bank_dc), "bank_dg": _plain(tank.bank_dg),
                 "byp_dc": _plain(tank.byp_dc), "byp_dg": _plain(tank.byp_dg),
                 "g_slope": _plain(tank.g_slope), "bank_dgs": _plain(tank.bank_dgs),
                 "byp_dgs": _plain(tank.byp_dgs), "f_ref": tank.f_ref},
        "decision": {"amp_v": _plain(decision.amp), "vdet_v": _plain(decision.vdet),
                     "ped_lvl_v": _plain(decision.ped_lvl), "ped_v": _plain(decision.ped),
                     "offset_v": decision.offset, "rho": decision.rho},
        "i_drv_a_per_v": float(i_drv), "a_cal_v": float(a_cal), "f0_hz": float(f0),
        "vdd18_v": float(vdd18), "device_cv": {"v": _plain(dev.v), "c": _plain(dev.c)},
    }


def save_params(path, params):
    with open(path, "w") as f:
        json.dump(params, f, indent=1, sort_keys=True)
        f.write("\n")


def load_params(path):
    """A parameter record -> dict with 'tank' (Tank), 'decision' (Decision), 'device' (Varactor)
    and the scalars. Raises ModelError on a missing file, a missing or unknown key, or a value the
    classes refuse."""
    try:
        with open(path) as f:
            raw = json.load(f)
    except OSError as e:
        raise ModelError("parameters: cannot read %s: %s" % (path, e))
    except ValueError as e:
        raise ModelError("parameters: %s is not JSON: %s" % (path, e))
    if not isinstance(raw, dict) or set(raw) != set(PARAM_KEYS):
        raise ModelError("parameters: %s holds keys %s, expected %s"
                         % (path, sorted(raw) if isinstance(raw, dict) else type(raw).__name__,
                            sorted(PARAM_KEYS)))
    t, d, cv = raw["tank"], raw["decision"], raw["device_cv"]
    if not isinstance(t, dict) or set(t) != set(TANK_KEYS):
        raise ModelError("parameters: the tank's keys are %s, expected %s" % (sorted(t), sorted(TANK_KEYS)))
    if not isinstance(d, dict) or set(d) != set(DECISION_KEYS):
        raise ModelError("parameters: the decision's keys are %s, expected %s"
                         % (sorted(d), sorted(DECISION_KEYS)))
    if not isinstance(cv, dict) or set(cv) != {"v", "c"}:
        raise ModelError("parameters: device_cv needs v and c")
    try:
        tank = Tank(**t)
        dec = Decision(**d)
        dev = Varactor(cv["v"], cv["c"])
        scal = {k: float(raw[k]) for k in ("i_drv_a_per_v", "a_cal_v", "f0_hz", "vdd18_v")}
    except (TypeError, ValueError) as e:
        raise ModelError("parameters: %s: %s" % (path, e))
    _finite("parameters", *scal.values())
    out = dict(scal, corner=str(raw["corner"]), about=str(raw["about"]), tank=tank, decision=dec,
               device=dev)
    return out
