#!/usr/bin/env python3
"""merge_fingers: an extracted netlist with its parallel fingers merged into devices.

Magic extracts every finger of a multi-finger MOSFET as its own device. Fingers that share all
four nets, the model, the length and the finger width merge into one kit device with m = mult =
n, the finger count: n copies of one finger, each with the fingers' mean junction areas and
perimeters (a finger drawn with drain and source the other way round gives its source's area to
the drain's side). Copies keep what one instance of the kit's model holds once: the 5 V
devices' body resistances (rbodymod = 1, 50 ohm each, per instance), so n copies are exactly
the n fingers; one instance of n fingers (nf = n) would put one finger's body resistance behind
the whole device's gate charge, which at 2.14 GHz halves the chain's capacitance change over the
fine window. mult = n keeps the kit's mismatch (its sigma divides by sqrt(w l mult)).
Capacitors, other elements, comments and the subcircuit lines pass through unchanged.

This cuts the drawn stack's extracted devices to the schematic's order, which the whole-circuit
transient needs to stay within its run time.

Usage: python3 tools/merge_fingers.py IN.spice OUT.spice
Exits non-zero, saying why, on a missing file, a device line it cannot read, or a device that
already has m, mult or nf other than 1.
"""
import sys


def num(text):
    """A SPICE number with Magic's suffixes (k, m, u, n, p, f)."""
    mult = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}
    t = text.strip().lower()
    for suf in ("meg", "t", "g", "k", "m", "u", "n", "p", "f"):
        if t.endswith(suf):
            return float(t[: -len(suf)]) * mult[suf]
    return float(t)


class NetlistError(Exception):
    pass


def parse_device(line, lineno):
    words = line.split()
    if len(words) < 6:
        raise NetlistError("line %d: a device needs 4 nets and a model: %s" % (lineno, line))
    name, d, g, s, b, model = words[:6]
    params = {}
    for w in words[6:]:
        k, eq, v = w.partition("=")
        if not eq:
            raise NetlistError("line %d: not a parameter: %s" % (lineno, w))
        try:
            params[k.lower()] = num(v)
        except ValueError:
            raise NetlistError("line %d: not a number: %s" % (lineno, w))
    for k in ("w", "l"):
        if k not in params:
            raise NetlistError("line %d: device %s has no %s" % (lineno, name, k))
    return name, d, g, s, b, model, params


def merge(lines):
    out = []
    groups = {}
    order = []
    for n, raw in enumerate(lines, 1):
        line = raw.rstrip("\n")
        if line.upper().startswith("X") and "fet" in line.lower():
            name, d, g, s, b, model, p = parse_device(line, n)
            for k in ("m", "mult", "nf"):
                if p.get(k, 1) != 1:
                    raise NetlistError("line %d: device %s has %s=%g, not one finger" % (n, name, k, p[k]))
            key = (model, round(p["l"], 6), round(p["w"], 6), g, b, tuple(sorted((d, s))))
            if key not in groups:
                groups[key] = {"name": name, "d": d, "s": s, "count": 0,
                               **{k: 0.0 for k in ("ad", "as", "pd", "ps")}}
                order.append(key)
                out.append(key)
            grp = groups[key]
            grp["count"] += 1
            same = d == grp["d"]
            for k, k_other in (("ad", "as"), ("as", "ad"), ("pd", "ps"), ("ps", "pd")):
                grp[k] += p.get(k if same else k_other, 0.0)
        else:
            out.append(line)
    text = []
    for item in out:
        if isinstance(item, tuple):
            grp = groups[item]
            model, l, w, g, b, _ = item
            n = grp["count"]
            text.append("%s %s %s %s %s %s w=%.6g l=%.6g ad=%.6g as=%.6g pd=%.6g ps=%.6g mult=%d m=%d"
                        % (grp["name"], grp["d"], g, grp["s"], b, model, w, l,
                           grp["ad"] / n, grp["as"] / n, grp["pd"] / n, grp["ps"] / n, n, n))
        else:
            text.append(item)
    return text, len(order)


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py IN.spice OUT.spice", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as f:
            lines = f.readlines()
    except OSError as e:
        print("merge_fingers: error: %s" % e, file=sys.stderr)
        return 1
    if any(l.startswith("+") for l in lines):
        print("merge_fingers: error: continuation lines are not read here", file=sys.stderr)
        return 1
    try:
        text, ndev = merge(lines)
    except NetlistError as e:
        print("merge_fingers: error: %s" % e, file=sys.stderr)
        return 1
    before = sum(1 for l in lines if l.upper().startswith("X") and "fet" in l.lower())
    with open(argv[2], "w") as f:
        f.write("* %s with parallel fingers merged by tools/merge_fingers.py (%d devices from %d)\n"
                % (argv[1], ndev, before))
        f.write("\n".join(text) + "\n")
    print("merge_fingers: %d devices from %d" % (ndev, before))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
