#!/usr/bin/env python3
"""merge_bank: rt_bank's simulated view, each bit's identical units merged into one unit of n.

The design source (circuits/rt_bank.spice) repeats one unit, rt_bank_unit, 2^i times for bit i.
The units of a bit share all four ports (T, S, VDD33, VSS), so by symmetry their inner nodes
(D, G, Y) carry the same waveform, and n units are one unit of n exactly when every element is
scaled as n copies in parallel:

    kit MOSFET       w, ad, as, pd, ps times n, nf times n (finger width, and so model bin, kept)
    kit MIM, kit resistor   repeated n times inside the merged unit (the MIM's area term
                     (w + dw)(l + dw) and the resistor's head do not scale with w)
    capacitor C      value times n

Each merged unit keeps the first unit's instance name (XU5A for bit 5), so that inner nodes such
as xb.xu5a.d still name a node of that bit. Other lines of rt_bank pass through.

Usage: python3 tools/merge_bank.py circuits/rt_bank.spice build/sim/rt_bank.spice
Refuses (exit 1, saying why) a source it cannot merge exactly: units of one bit on different
nets, an m= (or mult=) on a unit, a device line it does not know, a unit with no devices.
"""
import os
import re
import sys

UNIT = "rt_bank_unit"
TOP = "rt_bank"
MOS = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
REPEAT = re.compile(r"^sky130_fd_pr__(cap_mim_m3_[12]|res_\w+)$")


class MergeError(Exception):
    pass


def logical_lines(text):
    """(line number, line) with '+' continuations joined; comments and blanks kept as they are."""
    out = []
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.rstrip()
        if line.startswith("+"):
            if not out or out[-1][1].startswith("*") or not out[-1][1].strip():
                raise MergeError("line %d: a continuation with no line to continue" % n)
            out[-1] = (out[-1][0], out[-1][1] + " " + line[1:].strip())
        else:
            out.append((n, line))
    return out


def split_params(words, n):
    """Positional words and key=value parameters (values may be {expressions} without spaces)."""
    pos, par = [], {}
    for w in words:
        if "=" in w:
            k, _, v = w.partition("=")
            if not k or not v:
                raise MergeError("line %d: not a parameter: %s" % (n, w))
            par[k.lower()] = v
        elif par:
            raise MergeError("line %d: a word after the parameters: %s" % (n, w))
        else:
            pos.append(w)
    return pos, par


def subckts(lines):
    """{name: (header words, [(n, body line)])} of the file's .subckt blocks; nesting refused."""
    blocks, cur = {}, None
    for n, line in lines:
        low = line.strip().lower()
        if low.startswith(".subckt"):
            if cur:
                raise MergeError("line %d: a .subckt inside %s" % (n, cur))
            words = line.split()
            if len(words) < 3:
                raise MergeError("line %d: a .subckt with no ports" % n)
            cur = words[1]
            if cur in blocks:
                raise MergeError("line %d: %s defined twice" % (n, cur))
            blocks[cur] = (words, [])
        elif low.startswith(".ends"):
            if not cur:
                raise MergeError("line %d: .ends outside a .subckt" % n)
            cur = None
        elif cur:
            blocks[cur][1].append((n, line))
        elif low and not low.startswith("*") and not low.startswith(".end"):
            raise MergeError("line %d: a line outside the subcircuits: %s" % (n, line))
    if cur:
        raise MergeError("%s has no .ends" % cur)
    for name in (UNIT, TOP):
        if name not in blocks:
            raise MergeError("no .subckt %s" % name)
    return blocks


SUFFIX = (("meg", 1e6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3), ("u", 1e-6),
          ("n", 1e-9), ("p", 1e-12), ("f", 1e-15))


def number(text):
    """A plain SPICE number (suffixes f to t), or None for an expression."""
    t = text.lower()
    for suf, mult in SUFFIX:
        if t.endswith(suf):
            t, scale = t[: -len(suf)], mult
            break
    else:
        scale = 1.0
    try:
        return float(t) * scale
    except ValueError:
        return None


def scaled(expr, n):
    """expr times n: a number as a number, an expression as {n*(expr)}."""
    if n == 1:
        return expr
    v = number(expr)
    if v is not None:
        return "%.12g" % (n * v)
    if not (expr.startswith("{") and expr.endswith("}")):
        raise MergeError("not a number or a {expression}: %s" % expr)
    return "{%d*(%s)}" % (n, expr[1:-1])


def merge_unit(body, n):
    """The unit's body lines as n units in parallel."""
    out, devices, nmos = [], 0, 0
    for ln, line in body:
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        words = s.split()
        kind = words[0][0].upper()
        if s.lower().startswith(".param"):
            out.append(s)
        elif kind == "C":
            pos, par = split_params(words, ln)
            if len(pos) != 4 or par:
                raise MergeError("line %d: a capacitor other than 'Cname n1 n2 value': %s" % (ln, s))
            out.append("%s %s %s %s" % (pos[0], pos[1], pos[2], scaled(pos[3], n)))
            devices += 1
        elif kind == "X":
            pos, par = split_params(words, ln)
            model = pos[-1]
            if "m" in par:
                raise MergeError("line %d: m= on %s: copies would share one device" % (ln, pos[0]))
            if MOS.match(model):
                if len(pos) != 6:
                    raise MergeError("line %d: a MOSFET needs 4 nets: %s" % (ln, s))
                missing = [k for k in ("w", "l", "ad", "as", "pd", "ps") if k not in par]
                if missing:
                    raise MergeError("line %d: %s has no %s" % (ln, pos[0], ", ".join(missing)))
                if "mult" in par:
                    raise MergeError("line %d: mult= on %s" % (ln, pos[0]))
                if n > 1:
                    par["mult"] = str(n)
                    par["m"] = str(n)
                nmos += 1
                out.append(" ".join(pos + ["%s=%s" % kv for kv in par.items()]))
            elif REPEAT.match(model):
                for k in range(1, n + 1):
                    name = pos[0] if n == 1 else "%s_%d" % (pos[0], k)
                    out.append(" ".join([name] + pos[1:] + ["%s=%s" % kv for kv in par.items()]))
            else:
                raise MergeError("line %d: a device this tool cannot scale: %s" % (ln, s))
            devices += 1
        else:
            raise MergeError("line %d: a device this tool cannot scale: %s" % (ln, s))
    if not devices:
        raise MergeError("%s has no devices" % UNIT)
    return out, nmos


def merge(text, source="circuits/rt_bank.spice"):
    """The merged view's text, and a summary (units, merged units, MOSFETs before and after)."""
    blocks = subckts(logical_lines(text))
    uhead, ubody = blocks[UNIT]
    thead, tbody = blocks[TOP]
    uports = uhead[2:]
    groups, order, rest = {}, [], []
    for ln, line in tbody:
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        words = s.split()
        pos, par = split_params(words, ln)
        if words[0][0].upper() == "X" and pos[-1] == UNIT:
            if par:
                raise MergeError("line %d: %s on unit %s: repeat the unit instead"
                                 % (ln, ", ".join(k + "=" for k in par), pos[0]))
            nets = tuple(pos[1:-1])
            if len(nets) != len(uports):
                raise MergeError("line %d: %s has %d nets, %s has %d ports"
                                 % (ln, pos[0], len(nets), UNIT, len(uports)))
            gate = nets[uports.index("S")]
            if gate not in groups:
                groups[gate] = [pos[0], nets, 0]
                order.append(gate)
            elif groups[gate][1] != nets:
                raise MergeError("line %d: %s is on %s, the other units on %s are on %s: not one bit"
                                 % (ln, pos[0], " ".join(nets), gate, " ".join(groups[gate][1])))
            groups[gate][2] += 1
        elif words[0][0].upper() in "XMRLDVIBEFGH":
            raise MergeError("line %d: a line of %s this tool does not know: %s" % (ln, TOP, s))
        else:
            rest.append(s)
    if not groups:
        raise MergeError("%s has no %s instances" % (TOP, UNIT))
    sizes = sorted({groups[g][2] for g in order})
    nmos = merge_unit(ubody, 1)[1]
    units = sum(groups[g][2] for g in order)
    lines = ["* generated by tools/merge_bank.py from %s (make build/sim/rt_bank.spice); do not edit"
             % source,
             "* rt_bank's simulated view: the %d units of each bit (shared T, S, VDD33, VSS) as one"
             % units,
             "* unit of n (MOSFET w, nf and junctions times n; MIMs and gate resistors repeated n times;"
             " caps times n)",
             "* MOSFETs: %d for %d" % (nmos * len(order), nmos * units)]
    for n in sizes:
        lines.append(".subckt %s_x%d %s" % (UNIT, n, " ".join(uports)))
        lines.extend(merge_unit(ubody, n)[0])
        lines.append(".ends %s_x%d" % (UNIT, n))
        lines.append("")
    lines.append(" ".join(thead))
    for g in order:
        name, nets, n = groups[g]
        lines.append("* %d unit(s) on %s" % (n, g))
        lines.append("%s %s %s_x%d" % (name, " ".join(nets), UNIT, n))
    lines.extend(rest)
    lines.append(".ends %s" % TOP)
    return "\n".join(lines) + "\n", (units, len(order), nmos * units, nmos * len(order))


def main(argv):
    if len(argv) != 3:
        print("usage: merge_bank.py SOURCE.spice OUT.spice", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as f:
            text = f.read()
    except OSError as e:
        print("merge_bank: error: %s" % e, file=sys.stderr)
        return 1
    try:
        out, (units, merged, before, after) = merge(text, argv[1])
    except MergeError as e:
        print("merge_bank: error: %s: %s" % (argv[1], e), file=sys.stderr)
        return 1
    d = os.path.dirname(argv[2])
    if d:
        os.makedirs(d, exist_ok=True)
    with open(argv[2], "w") as f:
        f.write(out)
    print("merge_bank: %d units as %d, %d MOSFETs as %d" % (units, merged, before, after))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
