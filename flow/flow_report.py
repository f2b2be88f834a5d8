#!/usr/bin/env python3
"""flow_report: the figures of the logic's flow (flow/run_flow.sh), read strictly from its reports.

    python3 flow/flow_report.py STA_LOG DRC_REPORT ROUTE_LOG KIT_DRC_DB KIT_DRC_LOG

STA_LOG is the output of flow/sta.tcl: the final layout timed at the slow and fast corners, with
the SDC's derate. DRC_REPORT and ROUTE_LOG are the detailed router's own report (ORFS's
5_route_drc.rpt, one "violation type:" entry a violation, empty when there is none) and its
log (5_2_route.log). KIT_DRC_DB and KIT_DRC_LOG are the kit's KLayout deck's report database
(one <item> a violation) and its log, run on the final GDS. Prints

    setup_slack_ns      worst setup slack (recovery included) of both corners
    hold_slack_ns       worst hold slack (removal included) of both corners
    setup_slack_slow_ns, setup_slack_fast_ns, hold_slack_slow_ns, hold_slack_fast_ns
                        each corner's: slow is ss_n40C_1v60, fast ff_100C_1v95 (LIBS)
    route_violations    violations left by the detailed router
    route_drc_errors    violations of the kit's DRC deck in the final GDS

Refuses (exit 1, printing why) a missing or empty report, any line it does not parse inside the
timing sections, corners other than LIBS, a derate other than 5% early and late, any check_setup
message, a loaded driver without parasitics, a corner's worst slack that disagrees with
OpenSTA's own worst, a router report that disagrees with its log, and a kit DRC run whose log
does not show the front- and back-end sections and the report written, whose layout was empty or
whose top cell is not rt_search.
"""
import math
import re
import sys
import xml.etree.ElementTree as ET

SCENES = ("slow", "fast")
# each scene's kit library: the specification's cold slow corner, and the fast library nearest its
# hot fast corner (85 C: the kit's fast libraries are at 100 and -40 C)
LIBS = {"slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_100C_1v95.lib"}
TOP = "rt_search"
KINDS = ("max", "min")
DERATE = {"-early": 0.95, "-late": 1.05}
# OpenSTA prints a slack with 4 digits here; the worst of both corners must match to that
TOL = 1.5e-4


class ReportError(Exception):
    pass


def _read(path, what):
    try:
        with open(path) as f:
            return f.read()
    except OSError as e:
        raise ReportError("%s: cannot read %s (%s)" % (what, path, e.strerror))


def _number(word, what):
    try:
        v = float(word)
    except ValueError:
        raise ReportError("%s: %r is not a number" % (what, word))
    if not math.isfinite(v) or abs(v) >= 1e6:
        raise ReportError("%s: %r is not a finite slack (nothing constrained?)" % (what, word))
    return v


def _sections(text):
    """The lines between '== rt_sta begin' and '== rt_sta end', by section name."""
    lines = text.splitlines()
    try:
        start = lines.index("== rt_sta begin")
    except ValueError:
        raise ReportError("timing: no '== rt_sta begin' (sta.tcl did not get that far)")
    try:
        end = lines.index("== rt_sta end", start)
    except ValueError:
        raise ReportError("timing: no '== rt_sta end' (sta.tcl stopped early)")
    secs = {}
    name = None
    for line in lines[start + 1:end]:
        if line.startswith("== "):
            name = line[3:].strip()
            if name in secs:
                raise ReportError("timing: section %r twice" % name)
            secs[name] = []
        elif name is None:
            raise ReportError("timing: line outside a section: %r" % line)
        elif line.strip():
            secs[name].append(line.rstrip())
    return secs


def _section(secs, name):
    if name not in secs:
        raise ReportError("timing: no section %r" % name)
    return secs[name]


def _slack_table(lines, what):
    """OpenSTA's report_checks -format slack_only: the worst slack of its groups."""
    if len(lines) < 3:
        raise ReportError("%s: no path groups (%r)" % (what, lines))
    if lines[0].split() != ["Group", "Slack"] or not re.fullmatch(r"-+", lines[1].strip()):
        raise ReportError("%s: unexpected header %r" % (what, lines[:2]))
    groups = {}
    for line in lines[2:]:
        words = line.split()
        if len(words) != 2:
            raise ReportError("%s: unparsed line %r" % (what, line))
        if words[0] in groups:
            raise ReportError("%s: group %s twice" % (what, words[0]))
        groups[words[0]] = _number(words[1], what)
    if "clk" not in groups:
        raise ReportError("%s: no path group of the clock clk" % what)
    return min(groups.values())


def _worst(lines, kind):
    what = "timing: report_worst_slack -%s" % kind
    if len(lines) != 1:
        raise ReportError("%s: expected one line, got %r" % (what, lines))
    m = re.fullmatch(r"worst slack %s (\S+)" % kind, lines[0].strip())
    if not m:
        raise ReportError("%s: unparsed line %r" % (what, lines[0]))
    return _number(m.group(1), what)


def _unescape(name):
    return name.replace("\\", "")


def parse_sta(text):
    """flow/sta.tcl's output -> {'setup': worst, 'hold': worst, ('setup', 'slow'): ..., ...}."""
    secs = _sections(text)

    libs = {}
    for line in _section(secs, "scenes"):
        words = line.split()
        if len(words) != 2 or words[0] not in SCENES:
            raise ReportError("timing: unparsed scene line %r" % line)
        libs.setdefault(words[0], []).append(words[1])
    if sorted(libs) != sorted(SCENES):
        raise ReportError("timing: scenes %s, not slow and fast" % sorted(libs))
    for scene, name in LIBS.items():
        if len(libs[scene]) != 1 or libs[scene][0].rsplit("/", 1)[-1] != name:
            raise ReportError("timing: the %s scene reads %s, not %s" % (scene, libs[scene], name))

    derates = {}
    for line in _section(secs, "derate"):
        m = re.fullmatch(r"set_timing_derate (-early|-late) (\S+)", line.strip())
        if not m or m.group(1) in derates:
            raise ReportError("timing: derate line %r is not a single early or late factor" % line)
        derates[m.group(1)] = float(m.group(2))
    for key, want in DERATE.items():
        if key not in derates or abs(derates[key] - want) > 1e-6:
            raise ReportError("timing: derate %s is %s, not %g" % (key, derates.get(key), want))

    if _section(secs, "check_setup"):
        raise ReportError("timing: check_setup reports %r" % _section(secs, "check_setup")[:5])

    dangling = set()
    for line in _section(secs, "dangling"):
        if len(line.split()) != 1:
            raise ReportError("timing: unparsed pin name %r" % line)
        dangling.add(_unescape(line.strip()))
    ann = _section(secs, "unannotated")
    if len(ann) < 2:
        raise ReportError("timing: parasitic annotation report too short: %r" % ann)
    m = re.fullmatch(r"Found (\d+) unannotated drivers\.", ann[0].strip())
    m2 = re.fullmatch(r"Found (\d+) partially unannotated drivers\.", ann[-1].strip())
    if not m or not m2:
        raise ReportError("timing: unparsed parasitic annotation report %r" % [ann[0], ann[-1]])
    listed = [_unescape(x.strip()) for x in ann[1:-1]]
    if int(m.group(1)) != len(listed):
        raise ReportError("timing: %s unannotated drivers but %d listed" % (m.group(1), len(listed)))
    if int(m2.group(1)) != 0:
        raise ReportError("timing: %s partially unannotated drivers" % m2.group(1))
    loaded = [p for p in listed if p not in dangling]
    if loaded:
        raise ReportError("timing: drivers with loads but no parasitics: %s" % loaded[:5])

    out = {}
    for kind, name in (("max", "setup"), ("min", "hold")):
        per = []
        for scene in SCENES:
            v = _slack_table(_section(secs, "slack %s %s" % (scene, kind)),
                             "timing: %s slack at %s" % (name, scene))
            out[(name, scene)] = v
            per.append(v)
        worst = _worst(_section(secs, "worst %s" % kind), kind)
        if abs(worst - min(per)) > TOL:
            raise ReportError("timing: worst %s slack %g disagrees with the corners' %s"
                              % (name, worst, per))
        out[name] = worst
    unknown = set(secs) - ({"scenes", "derate", "check_setup", "dangling", "unannotated",
                            "worst max", "worst min"}
                           | {"slack %s %s" % (s, k) for s in SCENES for k in KINDS})
    if unknown:
        raise ReportError("timing: unknown sections %s" % sorted(unknown))
    return out


def parse_route(report_text, log_text):
    """The detailed router's report and log -> the number of violations left."""
    if log_text is None or not log_text.strip():
        raise ReportError("route: empty router log")
    if "[INFO DRT-0198] Complete detail routing." not in log_text:
        raise ReportError("route: the router's log does not show detailed routing complete")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log_text)
    if not counts:
        raise ReportError("route: no violation count in the router's log")
    logged = int(counts[-1])
    entries = 0
    for line in report_text.splitlines():
        if line.startswith("violation type:"):
            entries += 1
        elif line.strip() and not line.startswith((" ", "\t")):
            raise ReportError("route: unparsed report line %r" % line)
    if entries != logged:
        raise ReportError("route: the report lists %d violations, the log's last count is %d"
                          % (entries, logged))
    return logged


def parse_kit_drc(db_text, log_text):
    """The kit's KLayout DRC report database and log -> the number of violations."""
    if log_text is None or not log_text.strip():
        raise ReportError("kit DRC: empty log")
    for mark in ("FEOL section", "BEOL section", "Writing report database"):
        if mark not in log_text:
            raise ReportError("kit DRC: the log does not show %r (the deck did not run through)" % mark)
    first = re.search(r"Polygons \(raw\): (\d+) \(flat\)", log_text)
    if not first or int(first.group(1)) == 0:
        raise ReportError("kit DRC: the layout read no polygons")
    try:
        root = ET.fromstring(db_text)
    except ET.ParseError as e:
        raise ReportError("kit DRC: the report database does not parse: %s" % e)
    if root.tag != "report-database":
        raise ReportError("kit DRC: %r is not a report database" % root.tag)
    top = root.find("top-cell")
    if top is None or (top.text or "").strip() != TOP:
        raise ReportError("kit DRC: top cell %r, not %s" % (None if top is None else top.text, TOP))
    items = root.find("items")
    if items is None:
        raise ReportError("kit DRC: the report database has no items list")
    n = 0
    for item in items:
        if item.tag != "item":
            raise ReportError("kit DRC: unexpected entry %r in items" % item.tag)
        n += 1
    return n


def main(argv):
    if len(argv) != 6:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    try:
        sta = parse_sta(_read(argv[1], "timing"))
        route = parse_route(_read(argv[2], "route report"), _read(argv[3], "route log"))
        drc = parse_kit_drc(_read(argv[4], "kit DRC report"), _read(argv[5], "kit DRC log"))
    except ReportError as e:
        print("flow_report: %s" % e, file=sys.stderr)
        return 1
    for scene in SCENES:
        print("# %s corner: %s" % (scene, LIBS[scene]))
    print("setup_slack_ns = %.4f" % sta["setup"])
    print("hold_slack_ns = %.4f" % sta["hold"])
    for name in ("setup", "hold"):
        for scene in SCENES:
            print("%s_slack_%s_ns = %.4f" % (name, scene, sta[(name, scene)]))
    print("route_violations = %d" % route)
    print("route_drc_errors = %d" % drc)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
