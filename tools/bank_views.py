#!/usr/bin/env python3
"""bank_views: rt_bank's design source against its merged view, C and Q at T at 2.14 GHz.

A one-off check of tools/merge_bank.py, outside the sign-off. One .ac deck a corner holds, for
each code, a copy of each view side by side (each view .include'd by path inside a wrapper
subcircuit, so that both define rt_bank); T at DC vdd with a 1 V AC source, the bits at 0 or
vdd33 through 1 kohm. Y = I/V at T gives C = Im(Y)/w and Q = Im(Y)/Re(Y). Prints a table and
exits 1 if a view differs by more than 0.1% in C or Q, or if a run fails.

Usage: python3 tools/bank_views.py [--corners tt,ss_cold,ff_hot] [--codes 0,1,31,32,63]
                                   [--source circuits/rt_bank.spice] [--merged build/sim/rt_bank.spice]
Runs ngspice (one thread) in build/bank_views/CORNER, one corner after the other.
"""
import argparse
import math
import os
import subprocess
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined")
# the specification's corners (signoff/reactancetrim.limits.toml): process, res/cap, vdd, vdd33, temp
CORNERS = {
    "tt": ("tt", "nom", 1.8, 3.3, 27),
    "ss_cold": ("ss", "high", 1.62, 2.97, -40),
    "ff_hot": ("ff", "low", 1.98, 3.63, 85),
}
F = 2.14e9
TOL = 1e-3


def header(corner):
    proc, rc, vdd, vdd33, temp = CORNERS[corner]
    rescap = "res_typical__cap_typical" if rc == "nom" else "res_%s__cap_%s" % (rc, rc)
    files = ["continuous/parameters_fet_%s.spice" % proc, "continuous/parameters_res_%s.spice" % rc,
             "continuous/parameters_cap_%s.spice" % rc]
    files += ["continuous/models_%s.spice" % m
              for m in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += ["corners/%s.spice" % proc, "corners/%s/specialized_cells.spice" % proc,
              "rescap/%s.spice" % rescap, "rescap/%s__lin.spice" % rescap]
    lines = ["* bank_views at %s" % corner, ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [".include %s" % os.path.join(KIT, f) for f in files]
    lines += [".temp %g" % temp, ".param vdd=%g" % vdd, ".param vdd33=%g" % vdd33]
    return lines


def deck(corner, codes, source, merged):
    lines = header(corner)
    for view, path in (("src", source), ("mrg", merged)):
        lines += [".subckt view_%s T S5 S4 S3 S2 S1 S0 VDD18 VDD33 VSS" % view,
                  ".include %s" % os.path.abspath(path),
                  "XB T S5 S4 S3 S2 S1 S0 VDD18 VDD33 VSS rt_bank",
                  ".ends view_%s" % view]
    lines += ["V18 vdd18 0 dc {vdd}", "V33 vdd33 0 dc {vdd33}"]
    for c in codes:
        for b in range(6):
            lines += ["VS%d_%d s%d_%d 0 dc {vdd33*%d}" % (c, b, c, b, (c >> b) & 1)]
        for view in ("src", "mrg"):
            bits = " ".join("g%s%d_%d" % (view, c, b) for b in range(5, -1, -1))
            for b in range(6):
                lines += ["R%s%d_%d s%d_%d g%s%d_%d 1k" % (view, c, b, c, b, view, c, b)]
            lines += ["VT%s%d t%s%d 0 dc {vdd} ac 1" % (view, c, view, c),
                      "X%s%d t%s%d %s vdd18 vdd33 0 view_%s" % (view, c, view, c, bits, view)]
    lines += [".control", "set num_threads=1", "ac lin 1 %g %g" % (F, F)]
    for c in codes:
        for view in ("src", "mrg"):
            # the source's current flows from + through it: the bank draws -I
            lines += ["let y = -i(vt%s%d)" % (view, c),
                      "print real(y) imag(y) > y_%s_%d.txt" % (view, c)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_y(path):
    """Re and Im of Y from ngspice's print of one point (lines 'real(y) = x', 'imag(y) = x')."""
    vals = {}
    with open(path) as f:
        for line in f:
            k, eq, v = line.partition("=")
            if eq:
                vals[k.strip()] = float(v)
    if set(vals) != {"real(y)", "imag(y)"}:
        raise ValueError("%s: not one point of real(y) and imag(y): %r" % (path, vals))
    re_, im_ = vals["real(y)"], vals["imag(y)"]
    if not (math.isfinite(re_) and math.isfinite(im_)) or re_ <= 0 or im_ <= 0:
        raise ValueError("%s: not a lossy capacitance: %r %r" % (path, re_, im_))
    return re_, im_


def main(argv):
    ap = argparse.ArgumentParser()
    ap.add_argument("--corners", default="tt,ss_cold,ff_hot")
    ap.add_argument("--codes", default="0,1,31,32,63")
    ap.add_argument("--source", default="circuits/rt_bank.spice")
    ap.add_argument("--merged", default="build/sim/rt_bank.spice")
    a = ap.parse_args(argv[1:])
    codes = [int(c) for c in a.codes.split(",")]
    worst, failed = 0.0, False
    print("| corner | code | C source, pF | C merged, pF | dC, % | Q source | Q merged | dQ, % |")
    print("|---|---|---|---|---|---|---|---|")
    for corner in a.corners.split(","):
        if corner not in CORNERS:
            print("bank_views: error: unknown corner %s" % corner, file=sys.stderr)
            return 1
        d = os.path.join("build", "bank_views", corner)
        os.makedirs(d, exist_ok=True)
        with open(os.path.join(d, "run.sp"), "w") as f:
            f.write(deck(corner, codes, a.source, a.merged))
        r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=d, capture_output=True, text=True)
        with open(os.path.join(d, "run.log"), "w") as f:
            f.write(r.stdout + r.stderr)
        if r.returncode != 0 or "error" in (r.stdout + r.stderr).lower():
            print("bank_views: error: ngspice failed at %s (see %s/run.log)" % (corner, d),
                  file=sys.stderr)
            return 1
        w = 2 * math.pi * F
        for c in codes:
            try:
                (gs, bs), (gm, bm) = [read_y(os.path.join(d, "y_%s_%d.txt" % (v, c)))
                                      for v in ("src", "mrg")]
            except (OSError, ValueError) as e:
                print("bank_views: error: %s" % e, file=sys.stderr)
                return 1
            dc, dq = bm / bs - 1, (bm / gm) / (bs / gs) - 1
            worst = max(worst, abs(dc), abs(dq))
            failed |= abs(dc) > TOL or abs(dq) > TOL
            print("| %s | %d | %.5f | %.5f | %+.5f | %.3f | %.3f | %+.5f |"
                  % (corner, c, bs / w * 1e12, bm / w * 1e12, 100 * dc, bs / gs, bm / gm, 100 * dq))
    print("worst_diff_pct = %.5f" % (100 * worst))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
