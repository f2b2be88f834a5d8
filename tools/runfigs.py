"""runfigs: the figures a bench printed in one signoff run folder.

read_run_figures(folder): every `name = number` line of the folder's run.log (a deck) and
post.log (its post script, when there is one), or of its command.log (a command bench), later
lines winning; raises RunError when the folder or both run.log and command.log are missing, or
it holds no figure. A line whose value is not a number is
skipped only when it is not of that form at all (ngspice's own messages); `name = garbage`
raises.
"""
import glob
import os
import re

LINE = re.compile(r"^([A-Za-z_][A-Za-z_0-9]*)\s+=\s+(\S+)\s*$")


class RunError(Exception):
    """A bench run that gave no usable value."""


def read_run_figures(folder):
    if not os.path.isdir(folder):
        raise RunError("no run folder %s" % folder)
    if os.path.exists(os.path.join(folder, "run.log")):
        logs = ("run.log", "post.log")
    elif os.path.exists(os.path.join(folder, "command.log")):
        logs = ("command.log",)
    else:
        raise RunError("no run.log or command.log in %s" % folder)
    figs = {}
    for name in logs:
        path = os.path.join(folder, name)
        if not os.path.exists(path):
            continue
        with open(path, errors="replace") as f:
            for line in f:
                m = LINE.match(line)
                if not m:
                    continue
                try:
                    figs[m.group(1)] = float(m.group(2))
                except ValueError:
                    raise RunError("%s: %s = %r is not a number" % (path, m.group(1), m.group(2)))
    if not figs:
        raise RunError("no figure in %s" % folder)
    return figs


def run_folder(out, bench, corner):
    """The one run folder of BENCH at CORNER under a signoff sim --out folder (its name carries
    --at values after the corner's); RunError when there is none or more than one."""
    hits = [d for d in glob.glob(os.path.join(out, "spec", bench, corner + "*"))
            if os.path.isdir(d) and (os.path.basename(d) == corner or os.path.basename(d).startswith(corner + "_"))]
    if len(hits) != 1:
        raise RunError("%d run folders of %s at %s under %s" % (len(hits), bench, corner, out))
    return hits[0]
