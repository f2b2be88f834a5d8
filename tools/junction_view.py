#!/usr/bin/env python3
"""junction_view: a bench run again with the drawn core's wells as the kit's junctions.

The sign-off simulates rt_stack's extraction, whose wells' junctions are Magic's linear area
capacitors (each tap's p-well to its deep n-well, each deep n-well to the substrate). The kit's
junctions at their bias differ from those (the p-well one larger, the substrate one smaller),
and signoff refuses an extraction without Magic's well capacitors (it would hold under half of
Magic's capacitance). This runs a bench's decks, as `signoff sim` left them, once more with those
eight capacitors taken out of rt_stack and the junctions of circuits/rt_wells.spice (the kit's
numbers, the drawn areas) put inside it: each junction once, as the kit models it.

For each run folder (OUT/spec/BENCH/CORNER of `signoff sim ... --out OUT`) it writes
FOLDER.junctions/ (run.sp, cells.spice changed, its log), runs ngspice there with the .spiceinit
that signoff wrote (OUT/spice), and prints the figures both runs gave, one line a figure.
With --md FILE it also writes them as a table.

Usage: python3 tools/junction_view.py [--md FILE] [--note TEXT] [--figures A,B] [--jobs N]
                                     [--reuse] RUN_FOLDER [RUN_FOLDER ...]
Exits non-zero, saying why, on a missing folder or file, a cells file without the eight well
capacitors (each exactly once), an ngspice error, or a run that prints no figure.
"""
import argparse
from concurrent.futures import ThreadPoolExecutor
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WELLS = os.path.join(ROOT, "circuits", "rt_wells.spice")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|Timestep too small|interrupted due to error")


class ViewError(Exception):
    pass


def well_pairs():
    return [frozenset((f"CT{k}", f"DN{k}")) for k in range(1, 5)] + \
           [frozenset((f"DN{k}", "VSS")) for k in range(1, 5)]


def junction_cells(text, wells_text):
    """cells.spice with rt_stack's eight well capacitors replaced by rt_wells inside it."""
    out, sub, seen = [], None, {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            sub = words[1].lower() if len(words) > 1 else None
        if sub == "rt_stack" and words and words[0][0] in "Cc" and len(words) >= 4:
            pair = frozenset(words[1:3])
            if pair in well_pairs():
                seen[pair] = seen.get(pair, 0) + 1
                continue
        if words[:1] == [".ends"] and sub == "rt_stack":
            out.append("* the wells' junctions (tools/junction_view.py): circuits/rt_wells.spice")
            out.append("XJWELLS CT1 CT2 CT3 CT4 DN1 DN2 DN3 DN4 VSS rt_wells")
            sub = None
        elif words[:1] == [".ends"]:
            sub = None
        out.append(line)
    missing = [sorted(p) for p in well_pairs() if seen.get(p, 0) != 1]
    if missing:
        raise ViewError("rt_stack's well capacitors not each found once: %s"
                        % ", ".join("-".join(p) for p in missing))
    if not re.search(r"^\.subckt\s+rt_wells\b", wells_text, re.M | re.I):
        raise ViewError("%s holds no subcircuit rt_wells" % WELLS)
    return "\n".join(out) + "\n" + wells_text


def figures(log):
    found = {}
    for line in log.splitlines():
        m = FIGURE.match(line)
        if m:
            found[m.group(1)] = float(m.group(2))
    return found


def read_back(folder):
    """The figures of a junction-view run already made (--reuse)."""
    folder = os.path.abspath(folder.rstrip("/"))
    logs = [os.path.join(folder, "run.log"), os.path.join(folder + ".junctions", "run.log")]
    for log in logs:
        if not os.path.isfile(log):
            raise ViewError("--reuse: no %s" % log)
    with open(logs[1]) as f:
        text = f.read()
    if any(ERROR.search(l) for l in text.splitlines()):
        raise ViewError("--reuse: %s holds an ngspice error" % logs[1])
    new = figures(text)
    if not new:
        raise ViewError("--reuse: %s holds no figure" % logs[1])
    with open(logs[0]) as f:
        return figures(f.read()), new


def run_one(folder, wells_text):
    folder = os.path.abspath(folder.rstrip("/"))
    for name in ("run.sp", "cells.spice", "run.log"):
        if not os.path.isfile(os.path.join(folder, name)):
            raise ViewError("%s: no %s (a run folder of signoff sim?)" % (folder, name))
    init = os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(folder))), "spice")
    if not os.path.isfile(os.path.join(init, ".spiceinit")):
        raise ViewError("%s: no .spiceinit in %s" % (folder, init))
    dst = folder + ".junctions"
    if os.path.exists(dst):
        shutil.rmtree(dst)
    os.makedirs(dst)
    shutil.copy(os.path.join(folder, "run.sp"), dst)
    with open(os.path.join(folder, "cells.spice")) as f:
        cells = junction_cells(f.read(), wells_text)
    with open(os.path.join(dst, "cells.spice"), "w") as f:
        f.write(cells)
    for name in os.listdir(folder):          # the logic's compiled model and other links
        if os.path.islink(os.path.join(folder, name)):
            os.symlink(os.readlink(os.path.join(folder, name)), os.path.join(dst, name))
    env = dict(os.environ, SPICE_USERINIT_DIR=init, PDK="sky130A")
    r = subprocess.run(["ngspice", "-b", os.path.join(dst, "run.sp")], cwd=dst, env=env,
                       capture_output=True, text=True)
    log = r.stdout + r.stderr
    with open(os.path.join(dst, "run.log"), "w") as f:
        f.write(log)
    bad = [l for l in log.splitlines() if ERROR.search(l)]
    if r.returncode != 0 or bad:
        raise ViewError("%s: ngspice failed (%s)" % (dst, (bad or ["exit %d" % r.returncode])[0].strip()))
    new = figures(log)
    if not new:
        raise ViewError("%s: the run printed no figure" % dst)
    with open(os.path.join(folder, "run.log")) as f:
        old = figures(f.read())
    return old, new


def main(argv):
    ap = argparse.ArgumentParser(description="a bench's runs again with the wells as the kit's junctions")
    ap.add_argument("folders", nargs="+")
    ap.add_argument("--md", help="also write the figures as a markdown table")
    ap.add_argument("--note", default="", help="a sentence under the table's title")
    ap.add_argument("--figures", default="", help="comma-separated names: print only these")
    ap.add_argument("--jobs", type=int, default=1, help="ngspice runs at once (one thread each)")
    ap.add_argument("--reuse", action="store_true",
                    help="read the FOLDER.junctions runs already made instead of running again")
    a = ap.parse_args(argv)
    keep = set(filter(None, a.figures.split(",")))
    try:
        with open(WELLS) as f:
            wells_text = f.read()
        if a.jobs < 1:
            raise ViewError("--jobs must be at least 1")
        rows = []
        with ThreadPoolExecutor(a.jobs) as ex:
            results = list(ex.map(read_back if a.reuse else (lambda fo: run_one(fo, wells_text)),
                                  a.folders))
        for folder, (old, new) in zip(a.folders, results):
            where = os.path.basename(folder.rstrip("/"))
            if keep and not keep <= set(new):
                raise ViewError("%s: no figure %s" % (folder, ", ".join(sorted(keep - set(new)))))
            for k, v in new.items():
                if keep and k not in keep:
                    continue
                rows.append((where, k, old.get(k), v))
                print("%s %s: extraction %s, junctions %.6g" % (where, k, "%.6g" % old[k] if k in old else "-", v))
    except (OSError, ViewError) as e:
        print("junction_view: error: %s" % e, file=sys.stderr)
        return 1
    if a.md:
        lines = ["# The drawn core's wells as the kit's junctions", "",
                 "Generated by tools/junction_view.py (`make junction-view`): each run of the bench "
                 "as `signoff sim` made it (the extraction, its wells as Magic's area capacitors) "
                 "and again with those capacitors replaced by the kit's junctions "
                 "(circuits/rt_wells.spice). Outside CI.", ""]
        lines += ([a.note, ""] if a.note else [])
        names = list(dict.fromkeys(k for _, k, _, _ in rows))
        runs = list(dict.fromkeys(w for w, _, _, _ in rows))
        cell = {(w, k): "%s / %.5g" % ("%.5g" % o if o is not None else "-", n) for w, k, o, n in rows}
        lines += ["Each cell: extraction / junctions.", "",
                  "| run | %s |" % " | ".join(names), "|---|" + "---|" * len(names)]
        lines += ["| %s | %s |" % (w, " | ".join(cell.get((w, k), "") for k in names)) for w in runs]
        with open(a.md, "w") as f:
            f.write("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
