#!/usr/bin/env python3
"""cal_run: the main job, `make cal`: the whole circuit calibrating its own tank at the typical
corner (the cal bench through signoff sim), with a short summary a designer reads.

While the transient runs it prints a line each minute (the time spent). Then it prints the final
bank state and fine code, DONE's time from reset, the calibrated peak and its error against the
carrier (the product's frame), the .ac peak at the final codes, the gain, the power, the guard of
the taps, and each row the run judged, met or missed, as signoff printed it (on the schematic or
extracted). It exits non-zero only when the
calibration itself failed: no DONE, CAL_FAIL raised, or a simulation error (no figures); a missed
row is printed, and `make check` is what gates.

Usage: python3 tools/cal_run.py [--corner tt] [--out build/cal]
"""
import argparse
import os
import subprocess
import sys
import threading
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from runfigs import RunError, read_run_figures, run_folder  # noqa: E402

CONFIG = "signoff/reactancetrim.toml"
F0_GHZ = 2.14


def summary(figs, rows):
    """The summary's lines from the bench's figures and signoff's row lines; returns
    (lines, failed) where failed names why the calibration itself failed, or is None."""
    failed = None
    if "done_ns" not in figs:
        failed = "DONE never rose"
    elif figs.get("cal_fail", 0) >= 0.5:
        failed = "CAL_FAIL raised"
    out = []
    g = figs.get

    def fmt(name, unit, spec="%.4g"):
        return (spec % g(name)) + unit if name in figs else "no value"
    out.append("final codes:   bank %s, fine %s" % (fmt("bank_final", "", "%d"), fmt("fine_final", "", "%d")))
    out.append("DONE:          %s after reset (CAL_FAIL %s)" % (fmt("done_ns", " ns", "%.1f"),
                                                            fmt("cal_fail", "", "%d")))
    if "peak_ghz" in figs:
        out.append("peak:          %.4f GHz, %+.2f%% from %.2f GHz" % (g("peak_ghz"),
                                                                     100 * (g("peak_ghz") / F0_GHZ - 1), F0_GHZ))
    else:
        out.append("peak:          no value")
    out.append(".ac peak:      %s at the final codes (DR4)" % fmt("peak_ac_ghz", " GHz", "%.4f"))
    out.append("gain:          %s" % fmt("gain_db", " dB", "%.2f"))
    out.append("power:         %s" % fmt("power_mw", " mW", "%.2f"))
    out.append("taps vs VB:    %s at the end of calibration" % fmt("ct_guard_mv", " mV", "%.2f"))
    out.append("rows:")
    out += ["  " + r for r in rows] if rows else ["  (signoff printed no row)"]
    return out, failed


def main(argv):
    ap = argparse.ArgumentParser(description="the whole-circuit calibration with a summary")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--out", default="build/cal")
    a = ap.parse_args(argv)
    cmd = ["signoff", "sim", CONFIG, "cal", "--corner", a.corner, "--samples", "0", "--out", a.out]
    print("cal: %s" % " ".join(cmd), flush=True)
    print("cal: the transient and the .ac take about 12 minutes at tt on a free core (2026-12-25); "
          "a line each minute", flush=True)
    t0 = time.time()
    try:
        p = subprocess.Popen(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as e:
        print("cal: error: cannot start signoff: %s" % e, file=sys.stderr)
        return 2
    done = threading.Event()

    def tick():
        while not done.wait(60):
            print("cal: running, %d min" % ((time.time() - t0) // 60), flush=True)
    threading.Thread(target=tick, daemon=True).start()
    text = p.communicate()[0]
    done.set()
    rows = [ln[4:] for ln in text.splitlines() if ln.startswith("row ")]
    try:
        figs = read_run_figures(run_folder(a.out, "cal", a.corner))
    except RunError as e:
        print(text.strip()[-2000:])
        print("cal: FAILED: simulation error: %s" % e)
        return 1
    lines, failed = summary(figs, rows)
    print("cal: finished in %.1f min (%s; logs in %s)" % ((time.time() - t0) / 60, a.corner, a.out))
    for ln in lines:
        print("  " + ln)
    if failed:
        print("cal: FAILED: %s" % failed)
        return 1
    print("cal: calibrated (rows are judged by `make check`)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
