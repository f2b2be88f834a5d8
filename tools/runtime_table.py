#!/usr/bin/env python3
"""runtime_table: each bench's minutes a run, runs and core-minutes in a signoff run's folder.

A run folder is spec/BENCH/RUN, as signoff writes one for each run of a bench (RUN: a corner,
a sample or an `at` point), under the run's own spec folder or a fault's. Its time is the span
of its files' modification times, first written to last. Runs are grouped by bench, behind the
path of the spec folder's parent where that is not the root (a fault's folder).

    python3 tools/runtime_table.py [--cores N] FOLDER [FOLDER ...]

prints a Markdown table (bench, runs, least and most minutes a run, core-minutes: one thread a
run) and a total line. Exits non-zero, saying why, when a folder is missing or holds no run.
"""
import argparse
import os
import sys


class TableError(Exception):
    pass


def run_span(folder):
    """(first, last) modification time of the files under a run folder, in seconds."""
    times = []
    for dirpath, _dirs, files in os.walk(folder):
        for name in files:
            times.append(os.lstat(os.path.join(dirpath, name)).st_mtime)   # a link: its own time
    if not times:
        raise TableError("%s: no files" % folder)
    return min(times), max(times)


def collect(root):
    """{group: [minutes of each run]}: every folder RUN of a SPEC/BENCH/RUN under root, where SPEC
    is a folder named 'spec' (a run of a bench at a corner, sample or `at` point)."""
    if not os.path.isdir(root):
        raise TableError("%s is not a folder" % root)
    groups = {}
    for dirpath, dirs, _files in os.walk(root):
        if os.path.basename(dirpath) != "spec":
            continue
        rel = os.path.relpath(os.path.dirname(dirpath), root)
        prefix = "" if rel == "." else rel.replace(os.sep, "/")
        for bench in sorted(dirs):
            bdir = os.path.join(dirpath, bench)
            for run in sorted(os.listdir(bdir)):
                rdir = os.path.join(bdir, run)
                if os.path.isdir(rdir):
                    t0, t1 = run_span(rdir)
                    key = bench if not prefix else "%s: %s" % (prefix, bench)
                    groups.setdefault(key, []).append((t1 - t0) / 60.0)
        dirs[:] = []
    if not groups:
        raise TableError("%s holds no run folder (spec/BENCH/RUN)" % root)
    return groups


def table(roots):
    rows, total = [], 0.0
    for root in roots:
        for g, mins in sorted(collect(root).items()):
            cm = sum(mins)
            total += cm
            rows.append("| %s | %s | %d | %.2f | %.2f | %.1f |"
                        % (os.path.basename(os.path.normpath(root)), g, len(mins), min(mins), max(mins), cm))
    head = ["| run | bench | runs | least min a run | most min a run | core-minutes |",
            "|---|---|---|---|---|---|"]
    return head + rows, total


def main(argv):
    ap = argparse.ArgumentParser(description="minutes a run, runs and core-minutes of signoff runs")
    ap.add_argument("roots", nargs="+", help="signoff run folders, e.g. build/signoff/reactancetrim")
    ap.add_argument("--cores", type=int, default=os.cpu_count(), help="cores of the machine (printed)")
    a = ap.parse_args(argv)
    try:
        lines, total = table(a.roots)
    except (TableError, OSError) as e:
        print("runtime_table: error: %s" % e, file=sys.stderr)
        return 1
    print("\n".join(lines))
    print("core-minutes in all: %.1f (one thread a run; %d cores on this machine)" % (total, a.cores))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
