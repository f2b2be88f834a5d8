"""rtmeas: the measurements reactancetrim's benches make on ngspice waveforms.

- read_wrdata(path, nvec): the columns of an ngspice `wrdata` file (time, value pairs per vector)
- read_wrdata_complex(path): the frequency, real and imaginary parts of one complex vector that
  an ngspice `wrdata` of an .ac wrote (three columns)
- read_named(path, names): the values of a small file of `name = value` lines (ngspice's print
  >> file), each name once, every one of names present
- read_numbers(path, n): the n numbers of a small file a deck writes with `echo ... > file`
- tone(t, v, f, t0, t1): complex amplitude (peak) of the tone at f in [t0, t1], by a single-bin
  DFT over a whole number of its periods (the window is shortened to fit)
- tone_fit(t, v, f, t0, t1): the same complex amplitude by a least-squares fit of the tone (with
  DC and its second and third harmonics) to the record's own points over whole periods: no
  interpolation, so a record of 18.7 points a period is not read low (linear interpolation
  reads it low by about (pi f h)^2 / 3, 0.9% at 25 ps and 2.14 GHz, more at higher tones)
- resonance(freqs, amps): the peak frequency of a parallel resonator's response from samples of
  its amplitude: for |Z| = R / sqrt(1 + Q^2 (f/f0 - f0/f)^2), y = f^2 / |Z|^2 is a quadratic in
  x = f^2 whose constant and square terms give f0^4 (a least-squares fit)
- im3(t, v, f1, f2, t0, t1): two-tone third-order products against the tones, dBc (the worse side)
- own_im3(t, v, i, f1, f2, t0, t1, max_lin_db): the third-order products an element makes itself,
  from its terminal voltage v and its current i: at each product frequency the element's linear
  response to the voltage already there (its admittance, interpolated from the two tones, times
  the voltage's product phasor) is subtracted from its current, and what is left is its own
  product, in dBc of its fundamental current (the worse side)
- settle_time(t, v, target, band): the time after which v stays within band of target to the
  record's end (its first sample's time if it never leaves); refused if the record ends outside
- prewarp(f, h), unwarp(f, h): the trapezoidal rule at a fixed step h answers a tone f as the
  continuous circuit answers at unwarp(f, h) = tan(pi f h) / (pi h); prewarp is its inverse,
  atan(pi f h) / (pi h), the tone that shows the continuous circuit at f
- seen_frequency(t, f, t0, t1): the frequency at which the continuous circuit answers a tone f
  integrated on the record's own steps in [t0, t1] (unwarp of each step, weighted by its length)
- peak_of_samples(freqs, mags): the largest of finely spaced magnitudes (an .ac sweep), refined by
  a parabola through it and its neighbours
- code_from_bits(volts, vdd): a code read bit by bit (most significant first), each bit 0 below
  20% of vdd and 1 above 80%; a bit between is refused

Every function raises MeasureError on input it cannot judge; nothing returns a default.
"""
import math

import numpy as np


class MeasureError(Exception):
    """A measurement that cannot be made: missing, garbled or too short input."""


def read_numbers(path, n):
    """The n finite numbers, whitespace-separated, of a small file a deck writes (echo > file)."""
    try:
        with open(path) as f:
            words = f.read().split()
    except OSError as e:
        raise MeasureError("cannot read %s: %s" % (path, e))
    if len(words) != n:
        raise MeasureError("%s: expected %d numbers, got %r" % (path, n, words))
    try:
        vals = [float(w) for w in words]
    except ValueError:
        raise MeasureError("%s: not numbers: %r" % (path, words))
    if not all(math.isfinite(v) for v in vals):
        raise MeasureError("%s: non-finite numbers: %r" % (path, words))
    return vals


def read_named(path, names):
    """{name: value} of a file of `name = value` lines: each of names exactly once, finite."""
    try:
        with open(path) as f:
            lines = [l.strip() for l in f if l.strip()]
    except OSError as e:
        raise MeasureError("cannot read %s: %s" % (path, e))
    vals = {}
    for n, line in enumerate(lines, 1):
        w = line.split("=")
        if len(w) != 2 or not w[0].strip():
            raise MeasureError("%s line %d: not a name = value line: %r" % (path, n, line))
        k = w[0].strip()
        if k in vals:
            raise MeasureError("%s: %s given twice" % (path, k))
        try:
            v = float(w[1])
        except ValueError:
            raise MeasureError("%s line %d: %s is not a number: %r" % (path, n, k, w[1].strip()))
        if not math.isfinite(v):
            raise MeasureError("%s: %s is not finite" % (path, k))
        vals[k] = v
    miss = [k for k in names if k not in vals]
    if miss:
        raise MeasureError("%s: no %s" % (path, ", ".join(miss)))
    return vals


def _wrdata_rows(path, ncol):
    """The rows of numbers of a wrdata file, ncol columns each (blank lines skipped)."""
    try:
        with open(path) as f:
            lines = f.readlines()
    except OSError as e:
        raise MeasureError("cannot read %s: %s" % (path, e))
    rows = []
    for n, line in enumerate(lines, 1):
        s = line.split()
        if not s:
            continue
        if len(s) != ncol:
            raise MeasureError("%s line %d: %d columns, expected %d" % (path, n, len(s), ncol))
        try:
            rows.append([float(x) for x in s])
        except ValueError:
            raise MeasureError("%s line %d: not a number: %s" % (path, n, line.strip()))
    return rows


def read_wrdata(path, nvec):
    """Read an ngspice wrdata file with nvec vectors; return (t, [v1, v2, ...])."""
    rows = _wrdata_rows(path, 2 * nvec)
    if len(rows) < 16:
        raise MeasureError("%s: %d rows, too few to measure" % (path, len(rows)))
    a = np.array(rows)
    t = a[:, 0]
    if not np.all(np.diff(t) > 0):
        raise MeasureError("%s: time does not increase" % path)
    for k in range(1, nvec):
        if not np.allclose(a[:, 2 * k], t, rtol=0, atol=1e-18):
            raise MeasureError("%s: vector %d has another time axis" % (path, k + 1))
    return t, [a[:, 2 * k + 1] for k in range(nvec)]


def read_wrdata_complex(path):
    """Read an ngspice wrdata file of one complex vector (.ac); return (f, (re, im)), f rising."""
    rows = _wrdata_rows(path, 3)
    if len(rows) < 5:
        raise MeasureError("%s: %d rows, too few to measure" % (path, len(rows)))
    a = np.array(rows)
    if not np.all(np.isfinite(a)):
        raise MeasureError("%s: a value is not finite" % path)
    if not np.all(np.diff(a[:, 0]) > 0):
        raise MeasureError("%s: frequency does not increase" % path)
    return a[:, 0], (a[:, 1], a[:, 2])


def _window(t, t0, t1, f):
    if not (np.isfinite(t0) and np.isfinite(t1)) or t1 <= t0:
        raise MeasureError("empty window %g..%g" % (t0, t1))
    if t0 < t[0] - 1e-15 or t1 > t[-1] + 1e-15:
        raise MeasureError("window %g..%g outside the record %g..%g" % (t0, t1, t[0], t[-1]))
    if f <= 0:
        raise MeasureError("frequency must be positive")
    ncyc = math.floor((t1 - t0) * f + 1e-9)
    if ncyc < 2:
        raise MeasureError("window holds %d periods of %g Hz; at least 2 needed" % (ncyc, f))
    return t0, t0 + ncyc / f


def _uniform(t, v, a, b, per_period, f):
    n = int(math.ceil((b - a) * f * per_period))
    tu = a + (b - a) * (np.arange(n) + 0.5) / n
    step = np.median(np.diff(t[(t >= a) & (t <= b)])) if np.count_nonzero((t >= a) & (t <= b)) > 1 else None
    # linear interpolation of a record with N points a period reads a tone low by about
    # (pi/N)^2/3: 1.3% at N = 16, alike for neighbouring tones, so ratios and peaks keep
    if step is None or step * f > 1.0 / 16:
        raise MeasureError("record too coarse for %g Hz (fewer than 16 points a period)" % f)
    return tu, np.interp(tu, t, v)


def _check(t, v):
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.shape != v.shape or t.size < 16:
        raise MeasureError("time and value differ in length or are too short")
    if not np.all(np.isfinite(v)):
        raise MeasureError("non-finite values in the record")
    return t, v


def _dft(t, v, f, a, b, fmax):
    tu, vu = _uniform(t, v, a, b, 64, fmax)
    return 2.0 * np.mean(vu * np.exp(-2j * math.pi * f * tu))


def tone(t, v, f, t0, t1):
    """Complex peak amplitude of the component at f over whole periods within [t0, t1]."""
    t, v = _check(t, v)
    a, b = _window(t, t0, t1, f)
    return _dft(t, v, f, a, b, f)


def tone_fit(t, v, f, t0, t1):
    """Complex peak amplitude (a - j b for a cos + b sin) of the tone at f, fitted by least squares
    with DC and the 2nd and 3rd harmonics to the record's points over whole periods in [t0, t1]."""
    t, v = _check(t, v)
    a, b = _window(t, t0, t1, f)
    m = (t >= a - 1e-15) & (t <= b + 1e-15)
    tw, vw = t[m], v[m]
    if tw.size < 16 or np.max(np.diff(tw)) * f > 1.0 / 8:
        raise MeasureError("record too coarse for %g Hz (a step over 1/8 of a period)" % f)
    w = 2 * math.pi * f * tw
    cols = [np.ones_like(tw)]
    for n in (1, 2, 3):
        cols += [np.cos(n * w), np.sin(n * w)]
    x, *_ = np.linalg.lstsq(np.stack(cols, axis=1), vw, rcond=None)
    return complex(x[1], -x[2])


def resonance(freqs, amps):
    """Peak frequency of a parallel resonator from amplitude samples (at least 4, unsorted ok)."""
    f = np.asarray(freqs, float)
    a = np.asarray(amps, float)
    if f.shape != a.shape or f.size < 4:
        raise MeasureError("need at least 4 (frequency, amplitude) pairs")
    if np.any(~np.isfinite(f)) or np.any(~np.isfinite(a)) or np.any(a <= 0) or np.any(f <= 0):
        raise MeasureError("frequencies and amplitudes must be finite and positive")
    if len(set(f.tolist())) != f.size:
        raise MeasureError("repeated frequency")
    order = np.argsort(f)
    f, a = f[order], a[order]
    k = int(np.argmax(a))
    if k == 0 or k == f.size - 1:
        raise MeasureError("the largest amplitude lies at the end of the sweep "
                           "(%g Hz): the peak is outside it" % f[k])
    x = f ** 2
    y = f ** 2 / a ** 2
    s = x.mean()
    p2, p1, p0 = np.polyfit(x / s, y / y.mean(), 2)
    if p2 <= 0 or p0 <= 0:
        raise MeasureError("the samples do not fit a resonance")
    f0 = math.sqrt(math.sqrt(p0 / p2) * s)
    if not (f[0] <= f0 <= f[-1]):
        raise MeasureError("fitted peak %g Hz outside the sweep" % f0)
    return f0


def im3(t, v, f1, f2, t0, t1):
    """IM3 of two tones over the coherent window [t0, t1] (every tone and product a whole number
    of periods in it): 20 log10(worse third-order product / mean tone), dBc, and the amplitudes."""
    t, v = _check(t, v)
    if f1 <= 0 or f2 <= 0 or f1 == f2:
        raise MeasureError("two distinct positive tone frequencies needed")
    lo, hi = min(f1, f2), max(f1, f2)
    freqs = (("f1", lo), ("f2", hi), ("l3", 2 * lo - hi), ("u3", 2 * hi - lo))
    span = t1 - t0
    if span <= 0 or t0 < t[0] - 1e-15 or t1 > t[-1] + 1e-15:
        raise MeasureError("window %g..%g outside the record %g..%g" % (t0, t1, t[0], t[-1]))
    for name, fr in freqs:
        n = fr * span
        if fr <= 0 or abs(n - round(n)) > 1e-6 * max(1.0, n):
            raise MeasureError("window of %g s is not coherent with %g Hz" % (span, fr))
    p = {name: abs(_dft(t, v, fr, t0, t1, 2 * hi - lo)) for name, fr in freqs}
    fund = 0.5 * (p["f1"] + p["f2"])
    if fund <= 0:
        raise MeasureError("no tone in the record")
    worst = max(p["l3"], p["u3"])
    if worst <= 0:
        raise MeasureError("third-order products exactly zero: not a real record")
    return 20 * math.log10(worst / fund), p


def own_im3(t, v, i, f1, f2, t0, t1, max_lin_db=30.0):
    """The element's own third-order products from its voltage v and current i (coherent window).

    At f3 = 2 f1 - f2 and 2 f2 - f1 the current holds the element's own product plus its linear
    response Y(f3) V(f3) to the products that the rest of the circuit (driver, detector) put on
    its terminal. Y is taken at the tones, Y(fk) = I(fk) / V(fk), and interpolated linearly in
    frequency to f3 (10 MHz outside the tones at 2.14 GHz). Returns (own_dbc, lin_dbc, parts):
    own_dbc = 20 log10(the worse |I(f3) - Y(f3) V(f3)| / mean |I(f1,2)|); lin_dbc the same for
    |Y(f3) V(f3)| (the floor seen through the element). A relative error e of the interpolated Y
    moves the own product by at most e x 10^((lin - own)/20) of itself, so the result is refused
    when the floor's share lies more than max_lin_db above the element's own product.
    """
    t, v = _check(t, v)
    t2, i = _check(t, i)
    if t2.shape != t.shape or not np.array_equal(t2, t):
        raise MeasureError("voltage and current have different time axes")
    if f1 <= 0 or f2 <= 0 or f1 == f2:
        raise MeasureError("two distinct positive tone frequencies needed")
    lo, hi = min(f1, f2), max(f1, f2)
    span = t1 - t0
    if span <= 0 or t0 < t[0] - 1e-15 or t1 > t[-1] + 1e-15:
        raise MeasureError("window %g..%g outside the record %g..%g" % (t0, t1, t[0], t[-1]))
    freqs = {"f1": lo, "f2": hi, "l3": 2 * lo - hi, "u3": 2 * hi - lo}
    for fr in freqs.values():
        n = fr * span
        if abs(n - round(n)) > 1e-6 * max(1.0, n):
            raise MeasureError("window of %g s is not coherent with %g Hz" % (span, fr))
    fmax = 2 * hi - lo
    V = {k: _dft(t, v, fr, t0, t1, fmax) for k, fr in freqs.items()}
    I = {k: _dft(t, i, fr, t0, t1, fmax) for k, fr in freqs.items()}
    if abs(V["f1"]) <= 0 or abs(V["f2"]) <= 0:
        raise MeasureError("no tone on the element")
    y1, y2 = I["f1"] / V["f1"], I["f2"] / V["f2"]
    fund = 0.5 * (abs(I["f1"]) + abs(I["f2"]))
    if fund <= 0:
        raise MeasureError("no tone current in the element")
    parts = {}
    for k in ("l3", "u3"):
        y = y1 + (freqs[k] - lo) * (y2 - y1) / (hi - lo)
        parts[k] = I[k] - y * V[k]
        parts[k + "_lin"] = y * V[k]
    own = max(abs(parts["l3"]), abs(parts["u3"]))
    lin = max(abs(parts["l3_lin"]), abs(parts["u3_lin"]))
    if own <= 0:
        raise MeasureError("own third-order products exactly zero: not a real record")
    own_dbc = 20 * math.log10(own / fund)
    lin_dbc = 20 * math.log10(lin / fund) if lin > 0 else -math.inf
    if lin_dbc - own_dbc > max_lin_db:
        raise MeasureError("the floor seen through the element (%.1f dBc) lies %.1f dB above its own "
                           "products (%.1f dBc), more than %.0f dB: the subtraction cannot be trusted"
                           % (lin_dbc, lin_dbc - own_dbc, own_dbc, max_lin_db))
    parts.update({"I": I, "V": V})
    return own_dbc, lin_dbc, parts


def settle_time(t, v, target, band):
    """The time from which v stays within +-band of target up to the record's end.

    Returns t of the first sample of that final run inside the band (t[0] when the whole record
    is inside). Raises MeasureError when the last sample lies outside the band (never settled in
    the record), when band is not positive, or on garbled input."""
    t, v = _check(t, v)
    if not (band > 0) or not math.isfinite(target):
        raise MeasureError("settle_time: band must be positive and target finite (band %r, target %r)"
                           % (band, target))
    out = np.abs(v - target) > band
    if out[-1]:
        raise MeasureError("settle_time: the record ends %.4g from the target, outside the band %.4g"
                           % (abs(v[-1] - target), band))
    idx = np.nonzero(out)[0]
    return float(t[0] if len(idx) == 0 else t[idx[-1] + 1])


def _warp_arg(f, h):
    if not (math.isfinite(f) and math.isfinite(h)) or f <= 0 or h <= 0:
        raise MeasureError("frequency %r and step %r must be positive" % (f, h))
    return math.pi * f * h


def unwarp(f, h):
    """The frequency at which the continuous circuit answers as the trapezoidal rule's discrete
    circuit, at a fixed step h, answers a tone f: tan(pi f h) / (pi h)."""
    x = _warp_arg(f, h)
    if x >= 0.5 * math.pi:
        raise MeasureError("%g Hz lies beyond the step's Nyquist frequency (step %g s)" % (f, h))
    return math.tan(x) / (math.pi * h)


def prewarp(f, h):
    """The tone that, integrated trapezoidally at a fixed step h, shows the continuous circuit at f:
    atan(pi f h) / (pi h), the inverse of unwarp."""
    return math.atan(_warp_arg(f, h)) / (math.pi * h)


def seen_frequency(t, f, t0, t1):
    """Where the continuous circuit answers a tone f integrated on the record's own time steps in
    [t0, t1]: the mean of unwarp(f, step) over the steps, each weighted by its length."""
    t = np.asarray(t, float)
    if not (np.isfinite(t0) and np.isfinite(t1)) or t1 <= t0:
        raise MeasureError("empty window %g..%g" % (t0, t1))
    if t0 < t[0] - 1e-15 or t1 > t[-1] + 1e-15:
        raise MeasureError("window %g..%g outside the record %g..%g" % (t0, t1, t[0], t[-1]))
    m = (t >= t0) & (t <= t1)
    if np.count_nonzero(m) < 16:
        raise MeasureError("window %g..%g holds %d points, too few" % (t0, t1, np.count_nonzero(m)))
    dt = np.diff(t[m])
    if not np.all(dt > 0):
        raise MeasureError("time does not increase in %g..%g" % (t0, t1))
    seen = np.array([unwarp(f, h) for h in dt])
    return float(np.sum(seen * dt) / np.sum(dt))


def peak_of_samples(freqs, mags):
    """The peak of finely spaced magnitude samples (at least 5, equally spaced, sorted or not): the
    largest, refined by a parabola through it and its two neighbours; refused at the sweep's ends."""
    f = np.asarray(freqs, float)
    a = np.asarray(mags, float)
    if f.shape != a.shape or f.size < 5:
        raise MeasureError("need at least 5 (frequency, magnitude) pairs")
    if np.any(~np.isfinite(f)) or np.any(~np.isfinite(a)) or np.any(a <= 0) or np.any(f <= 0):
        raise MeasureError("frequencies and magnitudes must be finite and positive")
    order = np.argsort(f)
    f, a = f[order], a[order]
    df = np.diff(f)
    if np.any(df <= 0) or not np.allclose(df, df[0], rtol=1e-6):
        raise MeasureError("the frequencies are not equally spaced")
    k = int(np.argmax(a))
    if k == 0 or k == f.size - 1:
        raise MeasureError("the largest magnitude lies at the end of the sweep (%g Hz)" % f[k])
    y0, y1, y2 = a[k - 1], a[k], a[k + 1]
    den = y0 - 2 * y1 + y2
    if den >= 0:
        raise MeasureError("no peak at %g Hz" % f[k])
    return float(f[k] + 0.5 * (y0 - y2) / den * df[0])


def code_from_bits(volts, vdd):
    """The code of bit voltages, most significant first: each bit 0 at or below 20% of vdd, 1 at
    or above 80%; a bit between (unknown, switching, a weak driver) is refused."""
    if not (math.isfinite(vdd) and vdd > 0):
        raise MeasureError("supply %r is not a positive number" % vdd)
    if len(volts) < 1:
        raise MeasureError("no bits")
    code = 0
    for i, v in enumerate(volts):
        if not math.isfinite(v):
            raise MeasureError("bit %d of %d is not a number (%r)" % (len(volts) - 1 - i, len(volts), v))
        r = v / vdd
        if r <= 0.2:
            bit = 0
        elif r >= 0.8:
            bit = 1
        else:
            raise MeasureError("bit %d of %d at %.3f V, %.0f%% of %.3f V: neither 0 nor 1"
                               % (len(volts) - 1 - i, len(volts), v, 100 * r, vdd))
        code = 2 * code + bit
    return code
