"""rt_stack: the drawn core of reactancetrim (gdstk), the chain of circuits/rt_stack.spice in four
isolated p-wells with its taps' and gates' resistors and bypass gates. Writes build/layout/rt_stack.gds
and prints the cell's size and each tap's well figures. Usage: python3 layout/rt_stack.py [OUT.gds]
Layers are the kit's GDS numbers (sky130A.tech's cifoutput); sizes in um."""
import math
import os
import sys

import gdstk

L = {  # kit layers (layer, datatype)
    "dnw": (64, 18), "nw": (64, 20), "hvi": (75, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "hvntm": (125, 20), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44),
    "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
    "via4": (71, 44), "m5": (72, 20), "polyres": (66, 13), "urpm": (79, 20),
}
PIN = {"m1": (68, 16, 5), "m2": (69, 16, 5), "m3": (70, 16, 5), "m4": (71, 16, 5), "m5": (72, 16, 5)}
GRID = 0.005
RING = 0.70      # butted p+ at the row ends


def g(v):
    return round(v / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    """A rectangle on a kit layer, corners snapped to the 5 nm grid."""
    x0, x1 = sorted((g(x0), g(x1)))
    y0, y1 = sorted((g(y0), g(y1)))
    ly, dt = L[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=ly, datatype=dt))


def cuts(cell, layer, x0, y0, x1, y1, size, space):
    """As many square cuts as fit in the box, centred; returns their number."""
    n_x = max(1, int((x1 - x0 - size) // (size + space)) + 1)
    n_y = max(1, int((y1 - y0 - size) // (size + space)) + 1)
    sx = (x0 + x1 - (n_x * size + (n_x - 1) * space)) / 2
    sy = (y0 + y1 - (n_y * size + (n_y - 1) * space)) / 2
    for i in range(n_x):
        for j in range(n_y):
            x, y = sx + i * (size + space), sy + j * (size + space)
            rect(cell, layer, x, y, x + size, y + size)
    return n_x * n_y


CUT = {"licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via": (0.15, 0.17), "via2": (0.2, 0.2),
       "via3": (0.2, 0.2), "via4": (0.8, 0.8)}


def stack(cell, x0, y0, x1, y1, low, high):
    """Vias and metal pads from metal `low` up to `high` over the box (metal names m1..m5)."""
    order = ["m1", "m2", "m3", "m4", "m5"]
    encl = {"via": 0.085, "via2": 0.085, "via3": 0.09, "via4": 0.31}
    vias = {"m1": "via", "m2": "via2", "m3": "via3", "m4": "via4"}
    for m in order[order.index(low):order.index(high) + 1]:
        rect(cell, m, x0, y0, x1, y1)
    for m in order[order.index(low):order.index(high)]:
        v = vias[m]
        e = encl[v]
        cuts(cell, v, x0 + e, y0 + e, x1 - e, y1 - e, *CUT[v])


def label(cell, metal, text, x, y, w=0.3):
    """A port: a pin shape and its text on the metal, at a point of that metal."""
    ly, pin, txt = PIN[metal]
    cell.add(gdstk.rectangle((g(x - w / 2), g(y - w / 2)), (g(x + w / 2), g(y + w / 2)), layer=ly, datatype=pin))
    cell.add(gdstk.Label(text, (g(x), g(y)), layer=ly, texttype=txt))


# ---------------------------------------------------------------- the varactor row
# A well holds one pair: 4 units of 25 fingers in two rows of 54 gates, A B over B A (each
# device's two units on a diagonal: one centroid for both), two dummies at each row end on the tap.
# Every other strip holds a butted p+ tap, so no point of a gate is 1.3 um from a tap; metal1 on
# every strip, metal2 straps across the row. Both ends of every finger on a metal1 bus a unit;
# metal3 combs (A from the well's outer edge, B from its inner edge) reach each bus at six points.
FW, FL = 20.8, 1.0           # finger width (W) and gate length
NUNIT = 25                   # fingers a unit
NDUM = 2                     # dummy fingers at each row end
SP, ST = 0.29, 1.30          # plain strip; tap strip (n+ 0.30, p+ 0.70, n+ 0.30)
NB, PT = 0.30, 0.70          # n+ band (butted p+ at least 0.3 from a gate), butted p+ width
HEAD = 0.44                  # poly beyond the diffusion: 0.19 to the contacts, one row, 0.08 over
GAP_TAP = 0.30               # poly end to the p+ rows
TROW = 0.41                  # p+ row height
STRAPS = 4                   # metal2 straps of the tap across a row (few: each crosses every gate)
COMB_P = 3.7                 # metal3 comb pitch
STRAP_Y = [(g(FW * (2 * k + 1) / (2 * STRAPS) - 0.3), g(FW * (2 * k + 1) / (2 * STRAPS) + 0.3))
           for k in range(STRAPS)]     # evenly along the fingers


def row_geometry():
    """Gate left edges and strips (x0, x1, kind) of one row; kind 'P' plain, 'T' tap, 'E' end."""
    n = 2 * NUNIT + 2 * NDUM
    x, gates, strips = 0.0, [], [(0.0, NB, "E")]
    x = NB
    for i in range(n):
        gates.append(x)
        x += FL
        if i == n - 1:
            strips.append((x, x + NB, "E"))
            x += NB
        else:
            kind = "T" if (i + 1) % 2 == 0 else "P"
            w = ST if kind == "T" else SP
            strips.append((x, x + w, kind))
            x += w
    return gates, strips, x


GATES, STRIPS, ROW_L = row_geometry()
XC = ROW_L / 2
COMBS = [(XC + s * (k + 0.5) * COMB_P, k % 2, s) for k in range(12) for s in (-1, 1)]  # (x, 0:A 1:B, side)


def make_row(lib):
    """One row of 54 fingers: left half unit A, right half unit B (the row below is its mirror)."""
    c = lib.new_cell("rt_row")
    # diffusion: n+ between the p+ strips; p+ strips butted
    edges = [0.0]
    for x0, x1, kind in STRIPS:
        if kind == "T":
            edges += [x0 + NB, x0 + NB + PT]
    edges.append(ROW_L)
    for i in range(0, len(edges), 2):
        a, b = edges[i], edges[i + 1]
        rect(c, "diff", a, 0, b, FW)
        rect(c, "nsdm", a, -0.125, b, FW + 0.125)
        ea = 0.185 if i > 0 else 0.185   # the ring's p+ butts both ends too
        rect(c, "hvntm", a + ea, -0.185, b - 0.185, FW + 0.185)
    taps = [(edges[i], edges[i + 1]) for i in range(1, len(edges) - 1, 2)]
    for a, b in taps + [(-RING, 0.0), (ROW_L, ROW_L + RING)]:   # the ends: butted, flush like the strips
        rect(c, "tap", a, 0, b, FW)
        rect(c, "psdm", a - (0.125 if a < 0 else 0), -0.125, b + (0.125 if b > ROW_L else 0), FW + 0.125)
    for a in (-RING, ROW_L):
        cuts(c, "licon", a + 0.265, 0.2, a + RING - 0.265, FW - 0.2, *CUT["licon"])
    # strips: contacts, li, mcon, metal1, vias to the metal2 straps
    straps = STRAP_Y
    for x0, x1, kind in STRIPS:
        cols = [(x0 + 0.06, x0 + 0.23)]
        if kind == "T":
            cols += [(x0 + NB + 0.265, x0 + NB + 0.435), (x1 - 0.23, x1 - 0.06)]
        for a, b in cols:
            cuts(c, "licon", a, 0.2, b, FW - 0.2, *CUT["licon"])
            cuts(c, "mcon", a, 0.25, b, FW - 0.25, 0.17, 0.33)
            for y0, y1 in straps:
                cuts(c, "via", a + 0.01, y0 + 0.065, b - 0.01, y1 - 0.065, *CUT["via"])
        rect(c, "li", cols[0][0], 0.15, cols[-1][1], FW - 0.15)
        rect(c, "m1", x0, 0.1, x1, FW - 0.1)
    for y0, y1 in straps:
        rect(c, "m2", -0.7, y0, ROW_L + 0.7, y1)
    # gates: poly, two contact rows at each end, li, mcon; dummies tied to the tap rows by li
    n = len(GATES)
    for i, x in enumerate(GATES):
        rect(c, "poly", x, -HEAD, x + FL, FW + HEAD)
        dummy = i < NDUM or i >= n - NDUM
        for y0 in (FW + 0.19, -0.36):
            for dx in (0.245, 0.585):
                rect(c, "licon", x + dx, y0, x + dx + 0.17, y0 + 0.17)
        for y0, y1 in ((FW + 0.19, FW + 0.36), (-0.36, -0.19)):
            if dummy:
                rect(c, "li", x, min(y0, -HEAD - GAP_TAP - 0.2) if y0 < 0 else y0, x + FL,
                     max(y1, FW + HEAD + GAP_TAP + 0.2) if y0 > 0 else y1)
            else:
                rect(c, "li", x, y0, x + FL, y1)
                yc = (y0 + y1) / 2
                for dx in (0.22, 0.61):
                    rect(c, "mcon", x + dx, yc - 0.085, x + dx + 0.17, yc + 0.085)
    rect(c, "npc", GATES[0], FW + 0.09, GATES[-1] + FL, FW + HEAD + 0.02)
    rect(c, "npc", GATES[0], -HEAD - 0.02, GATES[-1] + FL, -0.09)
    # metal1 gate buses: unit A (left half), unit B (right half), top and bottom
    a0, a1 = GATES[NDUM], GATES[NDUM + NUNIT - 1] + FL
    b0, b1 = GATES[NDUM + NUNIT], GATES[n - NDUM - 1] + FL
    for y0, y1 in ((FW + 0.16, FW + 0.42), (-0.42, -0.16)):
        rect(c, "m1", a0, y0, a1, y1)
        rect(c, "m1", b0, y0, b1, y1)
        # the comb's via stacks: device A's fingers on unit A, device B's on unit B
        for x, dev, side in COMBS:
            if (side < 0 and dev == 0) or (side > 0 and dev == 1):
                yc = (y0 + y1) / 2
                rect(c, "m2", x - 0.3, yc - 0.14, x + 0.3, yc + 0.14)
                cuts(c, "via", x - 0.2, yc - 0.075, x + 0.2, yc + 0.075, *CUT["via"])
                cuts(c, "via2", x - 0.1, yc - 0.1, x + 0.1, yc + 0.1, *CUT["via2"])
    return c


# ---------------------------------------------------------------- the well (one pair)
ROW_PITCH = FW + 2 * (HEAD + GAP_TAP) + TROW          # 22.69
Y_TOP = ROW_PITCH + FW                                 # top of the upper row's diffusion
PR = (-RING, -HEAD - GAP_TAP - TROW, ROW_L + RING, Y_TOP + HEAD + GAP_TAP + TROW)  # p+ ring outline
NW_IN = (PR[0] - 0.43, PR[1] - 0.43, PR[2] + 0.43, PR[3] + 0.43)  # n-well ring, inner edge
DNW = (NW_IN[0] - 1.1, NW_IN[1] - 1.1, NW_IN[2] + 1.1, NW_IN[3] + 1.1)
NW_OUT = (DNW[0] - 0.4, DNW[1] - 0.4, DNW[2] + 0.4, DNW[3] + 0.4)
BAR_A = (NW_OUT[0] + 0.05, PR[3] + 0.3, NW_OUT[2] - 0.05, PR[3] + 1.5)    # metal3, outer edge
BAR_B = (NW_OUT[0] + 0.05, PR[1] - 1.5, NW_OUT[2] - 0.05, PR[1] - 0.3)    # metal3, inner edge


def ring(cell, layer, box, w):
    x0, y0, x1, y1 = box
    rect(cell, layer, x0, y0, x1, y0 + w)
    rect(cell, layer, x0, y1 - w, x1, y1)
    rect(cell, layer, x0, y0, x0 + w, y1)
    rect(cell, layer, x1 - w, y0, x1, y1)


def make_well(lib, row):
    # deep n-well with an n-well ring and its n+ tap (DNk) around the p-well
    c = lib.new_cell("rt_well")
    c.add(gdstk.Reference(row, (ROW_L, 0), rotation=math.pi, x_reflection=True))   # lower row: B A
    c.add(gdstk.Reference(row, (0, ROW_PITCH)))                                      # upper row: A B
    # p+ rows (bottom, middle, top) and ring sides, all on the tap
    rows = [PR[1], FW + HEAD + GAP_TAP, PR[3] - TROW]
    for y in rows:
        rect(c, "tap", PR[0], y, PR[2], y + TROW)
        rect(c, "psdm", PR[0] - 0.125, y - 0.125, PR[2] + 0.125, y + TROW + 0.125)
        cuts(c, "licon", PR[0] + 0.12, y + 0.12, PR[2] - 0.12, y + TROW - 0.12, 0.17, 0.23)
        rect(c, "li", PR[0] + 0.05, y + 0.05, PR[2] - 0.05, y + TROW - 0.05)
        cuts(c, "mcon", PR[0] + 0.12, y + 0.12, PR[2] - 0.12, y + TROW - 0.12, 0.17, 0.33)
        rect(c, "m1", PR[0], y - 0.03, PR[2], y + TROW + 0.03)
    for x0, x1 in ((PR[0], 0.0), (ROW_L, PR[2])):
        rect(c, "li", x0 + 0.2, PR[1] + 0.05, x1 - 0.2, PR[3] - 0.05)
        for yr in (0.0, ROW_PITCH):
            cuts(c, "mcon", x0 + 0.265, yr + 0.25, x1 - 0.265, yr + FW - 0.25, 0.17, 0.33)
        rect(c, "m1", x0, PR[1] - 0.03, x1, PR[3] + 0.03)
        for yr in (0.0, ROW_PITCH):   # the rows' metal2 straps land on the ring sides
            for y0, y1 in STRAP_Y:
                cuts(c, "via", x0 + 0.2, yr + y0 + 0.065, x1 - 0.2, yr + y1 - 0.065, *CUT["via"])
        rect(c, "m2", x0, PR[1], x1, PR[3])
    # deep n-well, n-well ring with its n+ tap (the well's DN node)
    rect(c, "dnw", *DNW)
    for box in ((NW_OUT[0], NW_OUT[1], NW_OUT[2], NW_IN[1]), (NW_OUT[0], NW_IN[3], NW_OUT[2], NW_OUT[3]),
                (NW_OUT[0], NW_OUT[1], NW_IN[0], NW_OUT[3]), (NW_IN[2], NW_OUT[1], NW_OUT[2], NW_OUT[3])):
        rect(c, "nw", *box)
    nt = (DNW[0] + 0.2, DNW[1] + 0.2, DNW[2] - 0.2, DNW[3] - 0.2)
    ring(c, "tap", nt, 0.41)
    ring(c, "nsdm", (nt[0] - 0.125, nt[1] - 0.125, nt[2] + 0.125, nt[3] + 0.125), 0.66)
    ring(c, "li", (nt[0] + 0.05, nt[1] + 0.05, nt[2] - 0.05, nt[3] - 0.05), 0.31)
    ring(c, "m1", (nt[0], nt[1] - 0.03, nt[2], nt[3] + 0.03), 0.47)
    for x0, y0, x1, y1 in ((nt[0], nt[1], nt[2], nt[1] + 0.41), (nt[0], nt[3] - 0.41, nt[2], nt[3]),
                           (nt[0], nt[1] + 0.41, nt[0] + 0.41, nt[3] - 0.41), (nt[2] - 0.41, nt[1] + 0.41, nt[2], nt[3] - 0.41)):
        cuts(c, "licon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, 0.17, 0.23)
        cuts(c, "mcon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, 0.17, 0.33)
    # metal3 combs: A from the outer bar (top), B from the inner bar (bottom)
    rect(c, "m3", *BAR_A)
    rect(c, "m3", *BAR_B)
    for x, dev, _side in COMBS:
        if dev == 0:
            rect(c, "m3", x - 0.3, -0.9, x + 0.3, BAR_A[1])
        else:
            rect(c, "m3", x - 0.3, BAR_B[3], x + 0.3, ROW_PITCH + FW + 0.9)
    return c


# ---------------------------------------------------------------- small devices
def mos(c, x, y, nf, w, l, kind, low=1.0):
    """A 5 V MOSFET of nf fingers (W w, L l), strips 0.29 um, gates joined at the top by li and a
    metal1 bus; the even strips' metal1 runs `low` below the diffusion (the odd ones stop at its
    edge). Returns (strip x0s, gate bus box)."""
    pitch = 0.29 + l
    wd = nf * l + (nf + 1) * 0.29
    rect(c, "diff", x, y, x + wd, y + w)
    rect(c, "nsdm" if kind == "n" else "psdm", x - 0.125, y - 0.125, x + wd + 0.125, y + w + 0.125)
    if kind == "n":
        rect(c, "hvntm", x - 0.185, y - 0.185, x + wd + 0.185, y + w + 0.185)
    strips = [x + j * pitch for j in range(nf + 1)]
    for j, sx in enumerate(strips):
        cuts(c, "licon", sx + 0.06, y + 0.1, sx + 0.23, y + w - 0.1, *CUT["licon"])
        rect(c, "li", sx + 0.06, y + 0.05, sx + 0.23, y + w - 0.05)
        cuts(c, "mcon", sx + 0.06, y + 0.1, sx + 0.23, y + w - 0.1, 0.17, 0.33)
        rect(c, "m1", sx, y - (0.0 if j % 2 else low), sx + 0.29, y + w - 0.05)
    gx = [sx + 0.29 for sx in strips[:-1]]
    hc = y + w + (0.19 if kind == "n" else 0.235)     # poly contacts: 0.19 from n+, 0.235 from p+
    for x0 in gx:
        rect(c, "poly", x0, y - 0.13, x0 + l, hc + 0.25)
        xm = x0 + (l - 0.17) / 2
        rect(c, "licon", xm, hc, xm + 0.17, hc + 0.17)
        rect(c, "mcon", xm, hc, xm + 0.17, hc + 0.17)
    rect(c, "npc", x, y + w + 0.09, x + wd, hc + 0.27)
    rect(c, "li", gx[0], hc, gx[-1] + l, hc + 0.17)
    bus = (gx[0], hc - 0.03, gx[-1] + l, hc + 0.43)
    rect(c, "m1", *bus)
    return strips, bus


def ptap(c, x0, y0, x1, y1, metal=True):
    """A p+ substrate tap (VSS), contacted."""
    rect(c, "tap", x0, y0, x1, y1)
    rect(c, "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    cuts(c, "licon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, *CUT["licon"])
    rect(c, "li", x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05)
    if metal:
        cuts(c, "mcon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, 0.17, 0.33)
        rect(c, "m1", x0, y0, x1, y1)


RES_L = 30.0


def res(c, x, y, turn=False, length=RES_L):
    """res_xhigh_po, w 0.35, l `length` (30 by default), centred at (x, y), along y (or along x if
    turn). Returns the two heads' metal1 boxes (low end first). Geometry as the kit's own
    generator draws it."""
    def r(layer, a0, b0, a1, b1):      # a across, b along
        if turn:
            rect(c, layer, x + b0, y + a0, x + b1, y + a1)
        else:
            rect(c, layer, x + a0, y + b0, x + a1, y + b1)
    h = length / 2
    r("poly", -0.175, -h - 2.08, 0.175, h + 2.08)
    r("polyres", -0.175, -h, 0.175, h)
    r("urpm", -0.635, -h - 2.28, 0.635, h + 2.28)
    r("psdm", -0.285, -h - 2.19, 0.285, h + 2.19)
    r("npc", -0.27, -h - 2.175, 0.27, h + 2.175)
    heads = []
    for sgn in (-1, 1):
        b0, b1 = sorted((sgn * h, sgn * (h + 2.0)))
        r("licon", -0.095, b0, 0.095, b1)
        b0, b1 = sorted((sgn * (h - 0.08), sgn * (h + 2.08)))
        r("li", -0.175, b0, 0.175, b1)
        for k in range(6):
            m = sgn * (h + 1.895 - 0.36 * k)
            r("mcon", -0.085, m - 0.085, 0.085, m + 0.085)
        b0, b1 = sorted((sgn * (h - 0.055), sgn * (h + 2.05)))
        r("m1", -0.125, b0, 0.125, b1)
        heads.append((x + b0, y - 0.125, x + b1, y + 0.125) if turn else (x - 0.125, y + b0, x + 0.125, y + b1))
    return heads


def hline(c, layer, x0, x1, y, w):
    rect(c, layer, x0, y - w / 2, x1, y + w / 2)


def vline(c, layer, x, y0, y1, w):
    rect(c, layer, x - w / 2, y0, x + w / 2, y1)


def ntap(c, x0, y0, x1, y1):
    """An n+ well tap, contacted to metal1 (the caller draws its n-well)."""
    rect(c, "tap", x0, y0, x1, y1)
    rect(c, "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    cuts(c, "licon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, *CUT["licon"])
    rect(c, "li", x0 + 0.06, y0 + 0.05, x1 - 0.06, y1 - 0.05)
    cuts(c, "mcon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, 0.17, 0.33)
    rect(c, "m1", x0, y0, x1, y1)


def pfet(c, x, y, w, low=0.8):
    """A one-finger pfet_g5v0d10v5 (W w, L 0.5) at (x, y) with its n+ tap to the right, both in
    one n-well (the body, tied to the source by the caller). Returns (strips, gate bus, tap x)."""
    s, bus = mos(c, x, y, 1, w, 0.5, "p", low=low)
    xt = x + 1.08 + 0.27
    ntap(c, xt, y, xt + 0.41, y + w)
    rect(c, "nw", x - 0.33, y - 0.33, xt + 0.41 + 0.33, y + w + 0.33 + 0.44)
    return s, bus, xt


def tgate(c, xn, xp, y, wn, wp, lown=0.8, lowp=0.8):
    """A 5 V transmission gate of one-finger devices, L 0.5: the nfet (W wn) at xn with its p+ tap
    (VSS) butted on its left, the pfet (W wp) at xp with its n+ tap (VDD33) on its right, both
    from y up. Strip 0 of each device is one side (its metal1 runs `low` below the diffusion),
    strip 1 the other; the gate buses are at the top. Returns (nfet strips, nfet bus, pfet strips,
    pfet bus, n+ tap x)."""
    sn, bn = mos(c, xn, y, 1, wn, 0.5, "n", low=lown)
    ptap(c, xn - 1.01, y, xn - 0.6, y + wn)
    rect(c, "nsdm", xn - 0.35, y - 0.125, xn, y + wn + 0.125)        # implants meet halfway
    rect(c, "psdm", xn - 0.6, y - 0.125, xn - 0.35, y + wn + 0.125)
    sp, bp, xt = pfet(c, xp, y, wp, low=lowp)
    return sn, bn, sp, bp, xt


def gate_line(c, bus, k, yy):
    """A gate bus up to metal3, a metal3 line up to yy and across to the left ring k."""
    stack(c, bus[0], bus[1], bus[2], bus[3], "m1", "m2")
    xm = (bus[0] + bus[2]) / 2
    stack(c, xm - 0.3, bus[3] - 0.46, xm + 0.3, bus[3], "m2", "m3")
    vline(c, "m3", xm, bus[3] - 0.46, yy + 0.4, 0.6)
    hline(c, "m3", ring_x(k)[0], xm + 0.3, yy, 0.8)
    ring_stack(c, k, sum(ring_x(k)) / 2, yy)
    return xm


# ---------------------------------------------------------------- floor plan (whole cell, um)
# Wells P1 P3 over P4 P2: the T-side half (P1, P2) and the VDD18-side half (P3, P4) on the two
# diagonals share one centroid; the cell is mirrored about the horizontal axis (the chain read
# backwards), so T and VDD18, G2 and G4, CT1 and CT4, CT2 and CT3 are wired alike. The rows'
# pitch and the wells' height follow FW; nothing across x does (302.20 x 141.40 um at FW 20.8).
W_CH, H_CH = 16.0, 8.0                     # channels between the deep n-wells
OXL = -W_CH / 2 - DNW[2]                   # well origins: left and right columns
OXR = W_CH / 2 - DNW[0]
OY = H_CH / 2 - DNW[1]                     # upper row (the lower row is its mirror)
EDGE_X = 136.5                             # device region; supply rings outside it
EDGE_Y = g(OY + NW_OUT[3] + 2.85)          # 2.85 above the upper wells' n-well rings
Y_MID = g(OY + (DNW[1] + DNW[3]) / 2)      # the upper wells' mid-height
Y_RES = Y_MID + 1.4                        # centre line of the periphery's resistors above the axis
RW, RP = 1.2, 2.4                          # ring width and pitch
RINGS = ["VDD18", "VB", "BYPI", "BYP_BI", "VDD33"]   # metal4, inside out; BYPI, BYP_BI: no pins


def ring_x(k):      # left ring k: (x0, x1)
    o = EDGE_X + 1.0 + RP * k
    return -o - RW, -o


def ring_y(k):      # top ring k: (y0, y1)
    o = EDGE_Y + 1.0 + RP * k
    return o, o + RW


def ring_stack(c, k, x, y, w=1.2, low="m3"):
    """Vias from metal `low` at (x, y) up to ring k's metal4 (the point lies on the ring)."""
    stack(c, x - w / 2, y - w / 2, x + w / 2, y + w / 2, low, "m4")


def make_quadrant(lib):
    """Tap periphery of the upper-left well (P1): R_ct, the deep n-well's resistor (one l 9 um,
    about 50 kohm) and its hold pfet (W 2, VDD33 to DNk, gate BYP_BI), the bypass transmission
    gate (nfet W 5 with a butted p+ tap, pfet W 6 in its own n-well 4.5 um from every deep n-well,
    both L 0.5, between VB and CTk). Mirrored for the other three wells."""
    c = lib.new_cell("rt_tap_side")
    xw_ct = OXL + PR[0]                           # the well's metal2 side bar, left edge
    x_dn = OXL + DNW[0] + 0.2 + 0.205             # the deep n-well's n+ ring, centre
    # resistors: 0 the deep n-well's (l 9, nearest the well), 5 R_ct (l 30); the x positions of
    # 1..4 stay free of resistors (the hold pfet sits at 2, above the deep n-well's resistor's top)
    xr = [-111.5 - 2.11 * i for i in range(6)]
    yr = Y_RES
    heads = [res(c, xr[0], yr, length=9.0)] + [None] * 4 + [res(c, xr[5], yr)]
    top = [h[1] if h else None for h in heads]
    bot = [h[0] if h else None for h in heads]
    # the deep n-well's resistor: top = DN (metal1 to the n+ ring and to the hold pfet's drain),
    # bottom = VDD33
    xh, yh = -116.5, yr + 7.6                     # the hold pfet (W 2) just above the resistor
    y_dn = top[0][3] - 0.3
    rect(c, "m1", xh, y_dn, x_dn + 0.2, top[0][3])
    label_at = {"DN": ("m1", x_dn, y_dn + 0.15)}
    # VDD33 from its bottom to ring 4 on metal3 (the line also takes the gate's and the hold's)
    b4 = bot[0]
    y33 = b4[1] + 0.6
    stack(c, b4[0] - 0.2, y33 - 0.4, b4[2] + 0.2, y33 + 0.4, "m1", "m3")
    hline(c, "m3", ring_x(4)[0], b4[2] + 0.2, y33, 0.8)
    ring_stack(c, 4, sum(ring_x(4)) / 2, y33)
    # the transmission gate: nfet W 5 (BYPI), pfet W 6 (BYP_BI), L 0.5, strips CT VB
    yb = yr - 10.0
    xn, xp = -134.0, -130.5
    sn, bn, sp, bp, xt = tgate(c, xn, xp, yb, 5.0, 6.0)
    # CT: strip 0 of both joined by metal1 below, then metal2 to R_ct and to the well
    y_ct = yb - 0.65
    hline(c, "m1", sn[0], -126.0, y_ct, 0.3)
    stack(c, -126.6, y_ct - 0.3, -126.0, y_ct + 0.3, "m1", "m2")
    hline(c, "m2", -126.6, xw_ct + 0.7, y_ct, 0.6)
    label_at["CT"] = ("m2", -124.0, y_ct)
    # VB: strip 1 of both up to metal2, down to a metal2 line, to R_ct's bottom and to ring 1
    y_vb = yb - 1.6
    for s in (sn, sp):
        stack(c, s[1], yb + 0.4, s[1] + 0.29, yb + 1.2, "m1", "m2")
        rect(c, "m2", s[1], y_vb - 0.3, s[1] + 0.29, yb + 1.2)
    rct_b, rct_t = bot[5], top[5]
    xrc = (rct_b[0] + rct_b[2]) / 2
    hline(c, "m2", ring_x(1)[0], xrc + 0.3, y_vb, 0.6)
    vline(c, "m2", xrc, rct_b[1] + 0.3, y_vb + 0.3, 0.6)
    stack(c, xrc - 0.3, rct_b[1] + 0.3, xrc + 0.3, rct_b[1] + 1.0, "m1", "m2")
    ring_stack(c, 1, sum(ring_x(1)) / 2, y_vb, low="m2")
    # R_ct's top to CT
    stack(c, xrc - 0.3, rct_t[3] - 1.0, xrc + 0.3, rct_t[3] - 0.3, "m1", "m2")
    vline(c, "m2", xrc, y_ct, rct_t[3] - 0.3, 0.6)
    # BYPI (nfet gate) and BYP_BI (pfet gate) on metal3 to their rings; the n+ tap (VDD33) on the
    # VDD33 line
    for bus, k, yy in ((bn, 2, yb + 7.6), (bp, 3, yb + 9.0)):
        gate_line(c, bus, k, yy)
    stack(c, xt - 0.1, y33 - 0.4, xt + 0.51, y33 + 0.4, "m1", "m3")
    # the deep n-well's hold pfet: drain (strip 0) down onto the DN line, source (strip 1) and
    # n+ tap to VDD33 (metal2 down to the VDD33 line), gate on the pfet's BYP_BI line
    sh, bh, xth = pfet(c, xh, yh, 2.0, low=yh - y_dn)
    rect(c, "m1", sh[1], yh + 0.2, xth + 0.41, yh + 1.8)
    xs = xth - 0.05
    stack(c, xs - 0.3, yh + 0.6, xs + 0.3, yh + 1.4, "m1", "m2")
    vline(c, "m2", xs, y33 - 0.4, yh + 1.4, 0.6)
    stack(c, xs - 0.4, y33 - 0.4, xs + 0.4, y33 + 0.4, "m2", "m3")
    stack(c, bh[0], bh[1], bh[2], bh[3], "m1", "m3")
    xg = (bh[0] + bh[2]) / 2
    xmp = (bp[0] + bp[2]) / 2
    vline(c, "m3", xg, yb + 9.0 - 0.4, bh[3], 0.6)
    hline(c, "m3", xmp - 0.3, xg + 0.3, yb + 9.0, 0.8)
    return c, label_at


def make_gate_side(lib):
    """An inner gate's resistor to VDD18 and its bypass transmission gate (VDD18 to G: nfet W 4,
    gate BYPI; pfet W 5, gate BYP_BI), in the centre channel above the axis: resistor at x -5.5,
    the gate between x -3.5 and 3.1 (the pfet's n-well 4.9 um from the deep n-wells). Mirrored
    below the axis for G4."""
    c = lib.new_cell("rt_gate_side")
    lo, hi = res(c, -5.5, Y_RES)
    y = Y_RES - 5.0
    sn, bn, sp, bp, xt = tgate(c, -2.5, 1.0, y, 4.0, 5.0)
    # G: strip 0 of both joined below, to x -2 (the G net's metal4); the resistor's low head too
    y_g = y - 0.65
    hline(c, "m1", -2.4, sp[0] + 0.29, y_g, 0.3)
    stack(c, -2.4, y_g - 0.4, -1.6, y_g + 0.4, "m1", "m4")
    yl = lo[1] + 0.6
    hline(c, "m1", lo[0], -1.6, yl, 0.4)
    stack(c, -2.4, yl - 0.4, -1.6, yl + 0.4, "m1", "m4")
    # VDD18: strip 1 of both and the resistor's high head, metal3 up to the ring (x 0)
    for s in (sn, sp):
        stack(c, s[1], y + 1.0, s[1] + 0.29, y + 2.0, "m1", "m2")
    hline(c, "m2", sn[1], sp[1] + 0.29, y + 1.5, 0.6)
    stack(c, -0.4, y + 1.1, 0.4, y + 1.9, "m2", "m3")
    yh = hi[3] - 0.6
    hline(c, "m1", hi[0], 0.4, yh, 0.4)
    stack(c, -0.4, yh - 0.4, 0.4, yh + 0.4, "m1", "m3")
    vline(c, "m3", 0.0, y + 1.1, ring_y(0)[1], 0.8)
    ring_stack(c, 0, 0.0, sum(ring_y(0)) / 2)
    # BYPI (nfet gate, x -1.96) and BYP_BI (pfet gate, x 1.54) straight up to rings 2 and 3
    for bus, k in ((bn, 2), (bp, 3)):
        stack(c, bus[0], bus[1], bus[2], bus[3], "m1", "m3")
        xm = (bus[0] + bus[2]) / 2
        vline(c, "m3", xm, bus[1], ring_y(k)[1], 0.6)
        ring_stack(c, k, xm, sum(ring_y(k)) / 2)
    # VDD33: the n+ tap up to metal3, across to x 4 and up to ring 4
    yt = y + 3.9
    stack(c, xt - 0.1, yt - 0.4, xt + 0.51, yt + 0.4, "m1", "m3")
    hline(c, "m3", xt - 0.1, 4.3, yt, 0.8)
    vline(c, "m3", 4.0, yt - 0.4, ring_y(4)[1], 0.6)
    ring_stack(c, 4, 4.0, sum(ring_y(4)) / 2)
    return c


XG3 = 109.7          # G3's metal4 down the right side


def make_g3_side(lib):
    """G3's resistor to VDD18 (along x in the channel between P3 and P2) and its bypass
    transmission gate (nfet W 4, pfet W 5) beside the right rings, drawn for the left side and
    mirrored into place (x to -x)."""
    c = lib.new_cell("rt_g3_side")
    near, far = res(c, -84.0, 0.0, turn=True)       # near: G (by the gate), far: VDD18
    y = -2.5
    xn, xp = -134.0, -130.5
    sn, bn, sp, bp, xt = tgate(c, xn, xp, y, 4.0, 5.0)
    # G: strip 0 of both joined below, along the channel to G3's metal4 and to the resistor
    y_g = y - 0.65
    hline(c, "m1", sn[0], near[2] - 0.8, y_g, 0.3)
    rect(c, "m1", near[2] - 1.1, y_g, near[2] - 0.8, near[3])
    stack(c, -XG3 - 0.4, y_g - 0.4, -XG3 + 0.4, y_g + 0.4, "m1", "m4")
    # VDD18: strip 1 of both and the resistor's far head on a metal2 line to ring 0
    for s in (sn, sp):
        stack(c, s[1], -0.6, s[1] + 0.29, 0.2, "m1", "m2")
    hline(c, "m2", ring_x(0)[0], far[2], -0.2, 0.6)
    stack(c, far[2] - 0.8, -0.5, far[2], 0.1, "m1", "m2")
    x18 = sum(ring_x(0)) / 2
    stack(c, x18 - 0.6, -0.8, x18 + 0.6, 0.4, "m2", "m4")
    # BYPI (nfet gate), BYP_BI (pfet gate) and VDD33 (n+ tap) on metal3 to rings 2, 3 and 4
    for bus, k, yy in ((bn, 2, 3.6), (bp, 3, 5.0)):
        gate_line(c, bus, k, yy)
    stack(c, xt - 0.1, 1.0, xt + 0.51, 1.8, "m1", "m3")
    vline(c, "m3", xt + 0.205, 1.0, 6.8, 0.6)
    hline(c, "m3", ring_x(4)[0], xt + 0.505, 6.4, 0.8)
    ring_stack(c, 4, sum(ring_x(4)) / 2, 6.4)
    return c


def route(c):
    """The chain's gate nets (G2 and G4 cross at the centre with equal lengths; G3 down the right
    side), the bypass gate lines' resistors (res_xhigh_po l 30 from BYP and BYP_B to the BYPI and
    BYP_BI rings, mirrored about the axis), the supply rings, the p+ guard ring (VSS) and the
    ports."""
    bar = lambda b, flip, ox: (ox + b[0], -(OY + b[3]) if flip else OY + b[1], ox + b[2], -(OY + b[1]) if flip else OY + b[3])
    b1, b3 = bar(BAR_B, False, OXL), bar(BAR_B, False, OXR)        # inner bars: P1 (G2), P3 (G4)
    b4, b2 = bar(BAR_B, True, OXL), bar(BAR_B, True, OXR)          # P4 (G4), P2 (G2)
    t1, t3 = bar(BAR_A, False, OXL), bar(BAR_A, False, OXR)        # outer bars: P1 (T), P3 (G3)
    t4, t2 = bar(BAR_A, True, OXL), bar(BAR_A, True, OXR)          # P4 (VDD18), P2 (G3)
    via34 = lambda x, y: stack(c, x - 0.4, y - 0.4, x + 0.4, y + 0.4, "m3", "m4")
    # G2: P1's inner bar to P2's, all metal4 in the centre (a Z); G4: P3's to P4's, the same
    # length, metal4 down and metal3 across (the crossing); both reach their bypass above/below
    yb = (b1[1] + b1[3]) / 2
    rect(c, "m3", b1[2], b1[1], -1.6, b1[3])
    rect(c, "m3", 1.6, b2[1], b2[0], b2[3])
    via34(-2.0, yb)
    via34(2.0, -yb)
    vline(c, "m4", -2.0, 1.1, Y_RES - 5.25, 0.8)      # up to the gate side's G stack
    hline(c, "m4", -2.4, 2.4, 1.5, 0.8)
    vline(c, "m4", 2.0, b2[1], 1.9, 0.8)
    rect(c, "m3", 3.6, b3[1], b3[0], b3[3])
    rect(c, "m3", b4[2], b4[1], -1.6, b4[3])
    via34(4.0, yb)
    vline(c, "m4", 4.0, -1.9, b3[3], 0.8)
    via34(4.0, -1.5)
    hline(c, "m3", -4.4, 4.4, -1.5, 0.8)
    via34(-4.0, -1.5)
    vline(c, "m4", -4.0, b4[1], -1.1, 0.8)
    via34(-4.0, -yb)
    via34(-2.0, -yb)
    vline(c, "m4", -2.0, -(Y_RES - 5.25), b4[3], 0.8)
    # G3: P3's outer bar to P2's, metal4 down the right side (its resistor and bypass: rt_g3_side)
    for t in (t3, t2):
        rect(c, "m3", t[2] - 0.1, t[1], XG3 + 0.4, t[3])
        via34(XG3, (t[1] + t[3]) / 2)
    vline(c, "m4", XG3, t2[1], t3[3], 0.8)
    # the gate lines' resistors in the centre channel at x 5.5, opposite the inner gates' own:
    # BYP to BYPI above the axis (ring 2 at the top), BYP_B to BYP_BI below (ring 3 at the
    # bottom); the port's pin on the head nearer the axis
    for sy, port, k in ((1, "BYP", 2), (-1, "BYP_B", 3)):
        lo, hi = res(c, 5.5, sy * Y_RES)
        yp, yf = sy * (Y_RES - 16.0), sy * (Y_RES + 16.4)
        stack(c, 5.1, yp - 0.4, 5.9, yp + 0.4, "m1", "m3")
        label(c, "m3", port, 5.5, yp)
        stack(c, 5.1, yf - 0.4, 5.9, yf + 0.4, "m1", "m3")
        ya, yr = yf - sy * 0.4, sy * sum(ring_y(k)) / 2
        vline(c, "m3", 5.5, min(ya, sy * ring_y(k)[1]), max(ya, sy * ring_y(k)[1]), 0.6)
        ring_stack(c, k, 5.5, yr)
    # VDD18: P4's outer bar down to its ring; T on P1's outer bar
    xm = (t4[0] + t4[2]) / 2
    vline(c, "m3", xm, -ring_y(0)[1], t4[3], 1.2)
    ring_stack(c, 0, xm, -sum(ring_y(0)) / 2)
    label(c, "m3", "T", xm, (t1[1] + t1[3]) / 2)
    label(c, "m3", "VDD18", xm, (t4[1] + t4[3]) / 2)
    # supply rings (metal4), then the guard ring (p+ tap and metal1, VSS)
    for k, net in enumerate(RINGS):
        x0, x1 = ring_x(k)
        y0, y1 = ring_y(k)
        rect(c, "m4", x0, y0, -x0, y1)
        rect(c, "m4", x0, -y1, -x0, -y0)
        rect(c, "m4", x0, -y1, x1, y1)
        rect(c, "m4", -x1, -y1, -x0, y1)
        if net in ("VB", "VDD33"):
            label(c, "m4", net, 0.0 if net == "VDD33" else -60.0, (y0 + y1) / 2)
    gx, gy = -ring_x(4)[0] + 1.2, ring_y(4)[1] + 1.2
    box = (-gx - 1.0, -gy - 1.0, gx + 1.0, gy + 1.0)
    ring(c, "tap", box, 1.0)
    ring(c, "psdm", (box[0] - 0.125, box[1] - 0.125, box[2] + 0.125, box[3] + 0.125), 1.25)
    ring(c, "li", (box[0] + 0.05, box[1] + 0.05, box[2] - 0.05, box[3] - 0.05), 0.9)
    ring(c, "m1", box, 1.0)
    for x0, y0, x1, y1 in ((-gx - 1.0, gy, gx + 1.0, gy + 1.0), (-gx - 1.0, -gy - 1.0, gx + 1.0, -gy),
                           (-gx - 1.0, -gy + 0.3, -gx, gy - 0.3), (gx, -gy + 0.3, gx + 1.0, gy - 0.3)):
        cuts(c, "licon", x0 + 0.15, y0 + 0.15, x1 - 0.15, y1 - 0.15, *CUT["licon"])
        cuts(c, "mcon", x0 + 0.15, y0 + 0.15, x1 - 0.15, y1 - 0.15, 0.17, 0.33)
    label(c, "m1", "VSS", 0.0, gy + 0.5)
    rect(c, "hvi", -gx - 1.6, -gy - 1.6, gx + 1.6, gy + 1.6)


def build(out):
    lib = gdstk.Library("rt_stack", unit=1e-6, precision=5e-9)
    row = make_row(lib)
    well = make_well(lib, row)
    quad, qlabels = make_quadrant(lib)
    gside = make_gate_side(lib)
    g3side = make_g3_side(lib)
    top = lib.new_cell("rt_stack")
    # wells: P1 upper left, P3 upper right, P4 lower left (mirror of P1), P2 lower right
    wells = {"P1": ((OXL, OY), False), "P3": ((OXR, OY), False), "P4": ((OXL, -OY), True), "P2": ((OXR, -OY), True)}
    for name, (o, flip) in wells.items():
        top.add(gdstk.Reference(well, o, x_reflection=flip))
    # tap peripheries: P1 as drawn, P4 mirrored in y, P3 in x, P2 both
    top.add(gdstk.Reference(quad, (0, 0)))
    top.add(gdstk.Reference(quad, (0, 0), x_reflection=True))
    top.add(gdstk.Reference(quad, (0, 0), rotation=math.pi, x_reflection=True))
    top.add(gdstk.Reference(quad, (0, 0), rotation=math.pi))
    # inner gates: G2 above the axis, G4 its mirror below; G3 mirrored to the right side
    top.add(gdstk.Reference(gside, (0, 0)))
    top.add(gdstk.Reference(gside, (0, 0), x_reflection=True))
    top.add(gdstk.Reference(g3side, (0, 0), rotation=math.pi, x_reflection=True))
    route(top)
    for name, (metal, x, y) in qlabels.items():      # the periphery's nets, one label a well
        for k, (sx, sy) in zip((1, 4, 3, 2), ((1, 1), (1, -1), (-1, 1), (-1, -1))):
            label(top, metal, f"{name}{k}", sx * x, sy * y)
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    lib.write_gds(out)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"rt_stack: {x1 - x0:.2f} x {y1 - y0:.2f} um; each tap's well, as drawn:")
    for name, b in (("p-well (inside the n-well ring)", NW_IN), ("deep n-well", DNW),
                    ("deep n-well with its n-well ring", NW_OUT)):
        w, h = b[2] - b[0], b[3] - b[1]
        print(f"  {name}: {w:.2f} x {h:.2f} um, area {w * h:.0f} um^2, perimeter {2 * (w + h):.1f} um")


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/layout/rt_stack.gds")
