#!/usr/bin/env python3
"""model_blocks: the model's calibration from the block decks alone, at one corner.

A command bench (signoff/reactancetrim.toml), run once a corner with $SIGNOFF_DIR,
$SIGNOFF_HEADER and $SIGNOFF_NETLIST: the model bench's block decks (tank .ac, detector,
comparator, hold, settling; model/bench.py), then the model's search at the carrier on that
tank (model/rtmodel.py), the tank as it is (no integration's warp). No whole-circuit run: a few
minutes a corner, so a fault in a circuit that moves the model's figure reruns only this.

Prints model_peak_ghz (the calibrated tank's peak, bypasses open, on a 0.01% grid within 30% of
the carrier), model_peak_err_pct, model_bank, model_fine, model_cal_fail, and each deck's seconds.
Exits non-zero, saying why, when a deck fails or an output is missing or garbled.
"""
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import bench  # noqa: E402
import rtmodel  # noqa: E402
from rtmodel import ModelError  # noqa: E402

DECKS = ("tank", "detector", "comp", "hold", "settle")


SPAN = 0.3              # the peak is looked for within +-30% of the carrier
STEP = 1e-4             # on a grid of 0.01% of the carrier, then a parabola through the top three


def tank_peak(response, carrier):
    """The frequency of the largest |response| within SPAN of the carrier."""
    n = int(round(SPAN / STEP))
    fr = carrier * (1 + STEP * np.arange(-n, n + 1))
    a = np.array([abs(response(x)) for x in fr])
    if not np.all(np.isfinite(a)):
        raise ModelError("tank_peak: the response is not finite")
    i = int(np.argmax(a))
    if i == 0 or i == len(a) - 1:
        raise ModelError("tank_peak: the largest response lies at the grid's end, %g Hz" % fr[i])
    y0, y1, y2 = a[i - 1], a[i], a[i + 1]
    return fr[i] + 0.5 * (y0 - y2) / (y0 - 2 * y1 + y2) * (fr[1] - fr[0])


def figures(p, carrier=bench.F0):
    """The model's calibration at the carrier on the blocks' parameters p -> (name, value) pairs."""
    tank = p["tank"]
    b, f, fail, _trace = rtmodel.calibrate(tank, p["decision"], bench.A_CAL * p["i_drv"], carrier)
    peak = tank_peak(lambda fr: tank.response(b, f, fr, bypass=False), carrier)
    return [("model_peak_ghz", peak / 1e9), ("model_peak_err_pct", 100 * (peak / carrier - 1)),
            ("model_bank", b), ("model_fine", f), ("model_cal_fail", int(fail))]


def main():
    d = bench.env("SIGNOFF_DIR")
    subs = bench.prepare(d, os.path.join(bench.ROOT, "build", "rtl", "rt_search"))
    p = bench.block_params(d, subs, DECKS)
    for name in DECKS:
        print("# %s deck: %.0f s" % (name, p["times"][name]))
    for name, v in figures(p):
        print("%s = %.6g" % (name, v))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.BenchError, ModelError) as e:
        print("model_blocks: error: %s" % e)
        sys.exit(1)
