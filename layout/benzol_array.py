#!/usr/bin/env python3
"""benzol_array drawn from the kit's PCells: python3 layout/benzol_array.py [--png FILE]"""
import argparse
import os
import sys
import tempfile

import gdstk

PDK = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout"
OUT = "build/layout/benzol_array.gds"

# GDS layers
M1, M2, M3, M4, M5, TM1 = 8, 10, 30, 50, 67, 126
VIA = {1: 19, 2: 29, 3: 49, 4: 66, 5: 125}      # via above metal level n
METAL = {1: M1, 2: M2, 3: M3, 4: M4, 5: M5, 6: TM1}
TXT = 25                                         # label datatype read by Magic

# sizes (um)
U = 40.77           # unit MIM side, 2.5 pF
DW = 2.6            # dummy strip width: TopMetal1 inside stays >= 1.64 (TM1.a)
GP = 1.8            # pair gap: 0.6 + 0.6 Metal5 enclosure + 0.6 wide-metal space
GM = 5.2            # centre gap: 2 um shield, 1.6 to MIM (TM1.b 1.64 to the plates)
SW = 16.0           # plate stub width, same for every unit
W = 2.0             # lane, shield and trunk width (TM1.a 1.64)
PR = 3.9            # resistor pitch: 3.4 implant box + SalBlock space 0.42, rounded
RL = 182.4          # Ru length
TRIM = 10.8         # xm trim plate side: xm wiring = xr wiring (pin's edge, link)

PAT = ["ABCD", "CDAB", "DCBA", "BADC"]   # A, B: C1m, C2m; C, D: C1r, C2r. The stubs below are drawn for it
NET = {"A": "C1m", "B": "C2m", "C": "C1r", "D": "C2r"}   # picture labels (its font has capitals only)
ROW = "DSRRSSRRSD"       # Ru row k = -1..8 top to bottom, as ARCS wires it: D dummy on vss, S string, R R_ref
RU = {"D": "dummy", "S": "string", "R": "R ref"}        # picture labels

top = gdstk.Cell("benzol_array")
NOTES = []          # (text, placed unit, text height, turned) for the picture only, never in the GDS


def g(v):
    """Snap to the 5 nm grid."""
    return round(v / 0.005) * 0.005


def place(cell, x, y, note=None, size=3.2, rotation=0.0, turn=False):
    """Place a device cell; note labels it in the picture, size um high, turned along a tall unit."""
    ref = gdstk.Reference(cell, (g(x), g(y)), rotation=rotation)
    top.add(ref)
    if note:
        NOTES.append((note, ref, size, turn))


def rect(layer, x0, y0, x1, y1):
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    top.add(gdstk.rectangle((g(x0), g(y0)), (g(x1), g(y1)), layer=layer))


def vias(n, x0, y0, x1, y1):
    """Via array above metal n filling a box, with enclosure margin."""
    size, pitch, edge = (0.42, 0.84, 0.45) if n == 5 else (0.19, 0.48, 0.15)
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    nx = max(1, int((x1 - x0 - 2 * edge - size) / pitch) + 1)
    ny = max(1, int((y1 - y0 - 2 * edge - size) / pitch) + 1)
    ox = (x0 + x1 - (nx - 1) * pitch - size) / 2
    oy = (y0 + y1 - (ny - 1) * pitch - size) / 2
    for i in range(nx):
        for j in range(ny):
            x, y = ox + i * pitch, oy + j * pitch
            rect(VIA[n], x, y, x + size, y + size)


def stack(x0, y0, x1, y1, lo, hi):
    """Metal lo..hi stacked with full via arrays."""
    for n in range(lo, hi + 1):
        rect(METAL[n], x0, y0, x1, y1)
        if n < hi:
            vias(n, x0, y0, x1, y1)


def tv1_line(x0, y0, x1, y1, step=4.0):
    """TopVia1 row along a 2 um shield."""
    horizontal = abs(x1 - x0) > abs(y1 - y0)
    a0, a1 = sorted((x0, x1) if horizontal else (y0, y1))
    c = ((y0 + y1) if horizontal else (x0 + x1)) / 2
    a = a0 + 1.0
    while a + 1.0 <= a1:
        if horizontal:
            vias(5, a - 0.5, c - 1.0, a + 0.5, c + 1.0)
        else:
            vias(5, c - 1.0, a - 0.5, c + 1.0, a + 0.5)
        a += step


def shield(x0, y0, x1, y1):
    """vss shield: TopMetal1 over Metal5, tied by TopVia1."""
    rect(TM1, x0, y0, x1, y1)
    rect(M5, x0, y0, x1, y1)
    tv1_line(x0, y0, x1, y1)


# ---------------------------------------------------------------- device cells
def pcells():
    """Kit PCells, one device cell at a time, through a temporary GDS into gdstk."""
    os.environ.setdefault("KLAYOUT_PATH", PDK)
    sys.path[:0] = [PDK + "/python", PDK + "/python/pycell4klayout-api/source/python"]
    import klayout.db as kdb
    import sg13g2_pycell_lib  # noqa: F401  registers library SG13_dev
    wanted = {
        "unit": ("cmim", {"w": "40.77u", "l": "40.77u"}),     # 2.5 pF
        "pin": ("cmim", {"w": "25.765u", "l": "25.765u"}),     # 1 pF SX pin load
        "dumv": ("cmim", {"w": "2.6u", "l": "40.77u"}),        # side dummy strip
        "dumh": ("cmim", {"w": f"{g(4 * U + 2 * GP + GM + 2 * GP + 2 * DW)}u", "l": "2.6u"}),
        "ru": ("rhigh", {"w": "3u", "l": "182.4u", "b": "0"}),  # Ru, straight
        "tap": ("ptap1", {"w": f"{g(RL + 1.2)}u", "l": "0.8u"}),  # substrate tie
    }
    cells = {}
    with tempfile.TemporaryDirectory() as tmp:
        for key, (kind, params) in wanted.items():
            ly = kdb.Layout()
            ly.dbu = 0.001
            ly.technology_name = "sg13g2"
            pc = ly.create_cell(kind, "SG13_dev", params)
            static = ly.create_cell(f"benzol_{key}")
            static.copy_tree(pc)
            opts = kdb.SaveLayoutOptions()
            opts.write_context_info = False
            opts.select_cell(static.cell_index())
            path = f"{tmp}/{key}.gds"
            ly.write(path, opts)
            cells[key] = gdstk.read_gds(path).cells[0]
    return cells


# ---------------------------------------------------------------- cap array
def rows_y():
    """MIM top of each row, r0 at y = 0; channel heights between."""
    h13 = 12.3      # shield, lane, shield: 1.5 + 3 x 2 + 2 x 1.65 + 1.5
    h2 = 4.4        # one Metal5 lane, 1.2 to each MIM
    tops = [0.0, -U - h13, -2 * U - h13 - h2, -3 * U - 2 * h13 - h2]
    return tops


def draw_caps(cells):
    X = [0.0, U + GP, 2 * U + GP + GM, 3 * U + 2 * GP + GM]
    cx = 2 * U + GP            # centre gap left edge
    T = rows_y()
    Bot = [t - U for t in T]
    xd, xdr = -GP - DW, X[3] + U + GP                  # dummy strips
    xt1, xt0 = xd - 3.9, xd - 3.9 - W                  # left trunk, TM1.b 1.64 to the ties
    xr0, xr1 = xdr + DW + 3.9, xdr + DW + 3.9 + W      # right trunk
    stub = [(X[c] + (U - SW) / 2, X[c] + (U + SW) / 2) for c in range(4)]

    for r, row in enumerate(PAT):                       # units
        for c in range(4):
            place(cells["unit"], X[c], Bot[r], NET[row[c]], U / 6)

    # X stubs: r0 up, r3 down, r1 xm up, r2 xr down, h2 bridges
    lane = {0: (T[0] + 1.5, T[0] + 3.5), 1: (Bot[0] - 7.15, Bot[0] - 5.15),
            3: (Bot[2] - 7.15, Bot[2] - 5.15), 4: (Bot[3] - 3.5, Bot[3] - 1.5)}
    for c in range(4):
        a, b = stub[c]
        rect(TM1, a, T[0] - 1, b, lane[0][1])
        rect(TM1, a, Bot[3] + 1, b, lane[4][0])
        rect(TM1, a, Bot[1] + 1, b, T[2] - 1)                      # h2 bridge
        if c >= 2:
            rect(TM1, a, T[1] - 1, b, lane[1][1])                  # r1 xm up
        else:
            rect(TM1, a, Bot[2] + 1, b, lane[3][0])                # r2 xr down
    # B stubs on Metal5, each to its own oscillator's lane
    for r, c, y in [(0, 1, lane[0][1]), (0, 3, lane[0][1]), (1, 3, lane[1][1]),
                    (2, 0, lane[3][0]), (3, 0, lane[4][0]), (3, 2, lane[4][0])]:
        rect(M5, stub[c][0], T[r] if y > T[r] else Bot[r], stub[c][1], y)
    h2 = (Bot[1] - 3.2, Bot[1] - 1.2)
    rect(M5, stub[1][0], Bot[1], stub[1][1], h2[1])                # r1c1 D down
    rect(M5, stub[0][0], T[2], stub[0][1], h2[0])                  # r2c0 D up
    rect(M5, stub[3][0], Bot[1], stub[3][1], h2[1])                # r1c3 B down
    rect(M5, stub[2][0], T[2], stub[2][1], h2[0])                  # r2c2 B up
    rect(M5, stub[0][0], h2[0], stub[1][1], h2[1])                 # br lane
    rect(M5, stub[2][0], h2[0], stub[3][1], h2[1])                 # bm lane

    # lanes: TopMetal1 X over Metal5 B
    for k, (x0, x1, bx1) in {0: (xt0, stub[1][1], stub[1][1]), 1: (xt0, stub[3][1], stub[3][1]),
                             4: (xt0, stub[1][1], stub[0][1])}.items():
        rect(TM1, x0, lane[k][0], x1, lane[k][1])                   # xm
        rect(M5, x0, lane[k][0], bx1, lane[k][1])                   # bm
    for k, (x0, bx0) in {0: (stub[2][0], stub[3][0]), 3: (stub[0][0], stub[0][0]),
                         4: (stub[2][0], stub[2][0])}.items():
        rect(TM1, x0, lane[k][0], xr1, lane[k][1])                  # xr
        rect(M5, bx0, lane[k][0], xr1, lane[k][1])                  # br
    # trunks: xm/bm left, xr/br right
    ylow = lane[4][0]
    rect(M5, xt0, lane[0][1], xt1, ylow)
    rect(M5, xr0, lane[0][1], xr1, ylow)

    # shields: in front of the other oscillator's units, and the centre column
    sx0, sx1 = cx + 1.6, cx + 1.6 + W
    shield(sx0, Bot[0] - 3.5, xdr + DW + 2.2, Bot[0] - 1.5)         # h1 upper
    shield(xd - 2.2, Bot[0] - 10.8, sx1, Bot[0] - 8.8)              # h1 lower
    shield(sx0, Bot[2] - 3.5, xdr + DW + 2.2, Bot[2] - 1.5)         # h3 upper
    shield(xd - 2.2, Bot[2] - 10.8, sx1, Bot[2] - 8.8)              # h3 lower
    ytop, ybot = T[0] + 5.2, Bot[3] - 5.2                            # dummy rows' MIM edges
    for y0, y1 in [(ytop - 0.6, Bot[0] - 3.5), (Bot[0] - 8.8, Bot[2] - 3.5),
                   (Bot[2] - 8.8, ybot + 0.6)]:
        shield(sx0, y0, sx1, y1)                                     # vias off the MIM
        rect(M5, cx + 1.2, y0, cx + 4.0, y1)
    for y in (ytop, ybot):                                           # into the dummies' plates
        rect(TM1, sx0, y - 1.0, sx1, y + 1.0)
        rect(M5, sx0, y - 1.0, sx1, y + 1.0)
    # vss bottom plates joined to the centre column or to the side dummies
    for r, c in [(0, 2), (1, 2), (2, 1), (3, 1), (0, 0), (1, 0), (2, 3), (3, 3)]:
        x0 = {0: xd + DW, 1: X[1] + U, 2: cx + 3.0, 3: X[3] + U}[c]
        x1 = {0: X[0], 1: cx + 2.0, 2: X[2], 3: xdr}[c]
        rect(M5, x0, Bot[r] - 0.6, x1, T[r] + 0.6)

    # dummies: side strips per row, full-width strips top and bottom
    for r in range(4):
        for x, out in [(xd, -1), (xdr, 1)]:
            place(cells["dumv"], x, Bot[r], "dummy", turn=True)
            edge = x if out < 0 else x + DW
            rect(TM1, edge - out * 1.0, Bot[r] + 0.225, edge + out * 2.1, T[r] - 0.225)
            rect(M5, edge, Bot[r] - 0.6, edge + out * 2.2, T[r] + 0.6)
            vias(5, edge + out * 0.9, Bot[r] + 0.5, edge + out * 1.7, T[r] - 0.5)
            vias(4, edge + out * 1.75, Bot[r] + 0.5, edge + out * 2.05, T[r] - 0.5)
    for y, out in [(ytop, 1), (ybot - DW, -1)]:
        place(cells["dumh"], xd, y, "dummy")
        edge = y + DW if out > 0 else y
        rect(TM1, xd + 0.6, edge - out * 1.0, xdr + DW - 0.6, edge + out * 2.1)
        rect(M5, xd - 2.2, edge, xdr + DW + 2.2, edge + out * 2.2)
        vias(5, xd + 1.0, edge + out * 0.9, xdr + DW - 1.0, edge + out * 1.7)
        vias(4, xd - 2.0, edge + out * 1.75, xdr + DW + 2.0, edge + out * 2.05)
        rect(M4, xd - 2.2, edge + out * 0.7, xdr + DW + 2.2, edge + out * 2.2)
    # Metal4 vss spines under the side ties, crossing under the lanes
    yt, yb = ytop + DW + 2.2, ybot - DW - 2.2
    rect(M4, xd - 2.2, yb, xd - 0.7, yt)
    rect(M4, xdr + DW + 0.7, yb, xdr + DW + 2.2, yt)
    for x0, y0, y1 in [(xd - 2.2, Bot[0] - 10.8, Bot[0] - 8.8), (xd - 2.2, Bot[2] - 10.8, Bot[2] - 8.8),
                       (xdr + DW + 0.7, Bot[0] - 3.5, Bot[0] - 1.5), (xdr + DW + 0.7, Bot[2] - 3.5, Bot[2] - 1.5)]:
        vias(4, x0, y0, x0 + 1.5, y1)

    # labels
    ym = (T[1] + Bot[2]) / 2
    top.add(gdstk.Label("bm", (g(xt0 + 1), g(ym)), layer=M5, texttype=TXT))
    top.add(gdstk.Label("br", (g(xr0 + 1), g(ym)), layer=M5, texttype=TXT))
    top.add(gdstk.Label("xm", (g(xt0 + 1), g(ym)), layer=TM1, texttype=TXT))
    top.add(gdstk.Label("xr", (g(xr0 + 1), g(ym)), layer=TM1, texttype=TXT))
    return dict(xt=(xt0, xt1), xr=(xr0, xr1), ytop=lane[0][1], yrail=yb,
                spines=[(xd - 2.2, xd - 0.7), (xdr + DW + 0.7, xdr + DW + 2.2)])


# ---------------------------------------------------------------- resistors
# row D S R R S S R R S D, k = -1..8 top to bottom; ends (left | right):
# 0 xm|s1  1 m1|xr  2 m2|xr  3 s2|s1  4 s2|s3  5 m2|fr  6 m1|fr  7 sm|s3
ARCS = [(3, 4), (2, 5), (1, 6)]          # left: s2, m2, m1, innermost first
INNER = [(1, 2), (5, 6)]                 # right: xr, fr
OUTER = [(0, 3), (4, 7)]                 # right: s1, s3 around them


def draw_resistors(cells, a):
    xt0, xt1 = a["xt"]
    xr0, xr1 = a["xr"]
    yb = a["yrail"]
    RX = xt1 + 3.2                         # body left end: room for three arcs
    RE = RX + RL
    y = {k: yb - 4.3 - (k + 1) * PR for k in range(-1, 9)}   # body bottoms; pin's TM1.b to the array
    for k in range(-1, 9):                 # rotate: body along x, heads left and right
        place(cells["ru"], RE, y[k], RU[ROW[k + 1]], 0.85 * PR, rotation=1.5707963267948966)
    yq = y[8] - 0.2 - 1.0 - 0.03 - 0.8     # tie's Activ bottom
    place(cells["tap"], RX - 0.6, yq)

    # dummies: top one up to the side spines, bottom one down to the tie
    stack(RX - 2.2, y[-1] + 0.5, RX - 0.15, y[-1] + 2.5, 1, 4)
    stack(RE + 0.15, y[-1] + 0.5, RE + 2.05, y[-1] + 2.5, 1, 4)
    for x0, x1 in a["spines"]:
        rect(M4, x0, y[-1] + 0.5, x1, yb + 0.5)
    for hx in (RX - 0.41, RE + 0.15):
        rect(M1, hx, y[8] + 2.0, hx + 0.26, yq + 0.4)

    # left arcs
    for i, (p, q) in enumerate(ARCS):
        bx = RX - 1.16 - 0.75 * i
        for k in (p, q):
            rect(M1, bx, y[k] + 0.5, RX - 0.15, y[k] + 2.5)
        rect(M1, bx, y[q] + 0.5, bx + 0.4, y[p] + 2.5)
    # right: inner links, vss guard, outer arcs
    for p, q in INNER:
        rect(M1, RE + 0.15, y[q] + 0.5, RE + 0.7, y[p] + 2.5)
    for p, q in OUTER:
        for k in (p, q):
            rect(M1, RE + 0.15, y[k] + 0.5, RE + 1.84, y[k] + 2.5)
        rect(M1, RE + 1.44, y[q] + 0.5, RE + 1.84, y[p] + 2.5)
    rect(M1, RE + 0.92, y[3] + 2.75, RE + 1.22, y[0] + 0.25)          # guard xr | s1

    # xm: left trunk straight onto unit 0
    rect(TM1, xt0, a["ytop"], xt1, y[0] + 0.5)
    stack(xt0, y[0] + 0.5, xt1, y[0] + 2.5, 1, 6)
    rect(M1, xt0, y[0] + 0.5, RX - 0.15, y[0] + 2.5)
    # xr: right trunk, Metal3 over the s1 arc, Metal2 vss shield between
    yc = y[2] + 3.45
    rect(TM1, xr0, a["ytop"], xr1, yc - 0.9)
    stack(xr0, yc - 0.9, xr1, yc + 0.9, 3, 6)
    rect(M3, RE + 0.15, yc - 0.5, xr0, yc + 0.5)
    rect(M2, RE + 0.15, yc - 0.5, RE + 0.65, yc + 0.5)
    vias(1, RE + 0.15, yc - 0.5, RE + 0.65, yc + 0.5)
    vias(2, RE + 0.15, yc - 0.5, RE + 0.65, yc + 0.5)
    rect(M2, RE + 0.92, yc - 1.0, RE + 2.05, y[-1] + 2.5)          # shield, to the dummy's stack
    vias(1, RE + 0.92, y[0] - 1.4, RE + 1.22, y[0] - 0.4)           # guard to shield

    # pin dummy over the bodies' right end, on a vss strip covering every unit alike
    pin_top = y[-1] + 3.0                  # MIM top, level with the dummy's body
    px = RE - 1.0 - 0.6 - 25.765
    place(cells["pin"], px, pin_top - 25.765, "pin dummy")
    rect(M5, px - 0.6, yq + 0.1, px + 26.365, yb + 0.5)
    rect(TM1, px + 24.0, pin_top - 2.08, xr1, pin_top - 0.28)     # to the xr trunk
    # mirror on the left: vss strip, xm trim plate for the pin's wiring
    qx = RX + 1.6
    rect(M5, qx - 0.6, yq + 0.1, qx + 26.365, yb + 0.5)
    rect(TM1, xt0, pin_top - 2.08, qx + 1.0, pin_top - 0.28)
    rect(TM1, qx + 0.28, pin_top - 0.28 - TRIM, qx + 0.28 + TRIM, pin_top - 0.28)
    for bx in (qx + 2.0, qx + 22.0, px + 2.0, px + 22.0):            # tie up to the strips
        stack(bx, yq + 0.1, bx + 2, yq + 0.7, 1, 5)

    # labels
    rect(M1, RX - 4.0, y[7] + 0.5, RX - 0.15, y[7] + 2.5)
    top.add(gdstk.Label("sm", (g(RX - 3.0), g(y[7] + 1.5)), layer=M1, texttype=TXT))
    top.add(gdstk.Label("fr", (g(RE + 0.4), g(y[5] + 1.5)), layer=M1, texttype=TXT))
    top.add(gdstk.Label("vss", (g(RX + 10), g(yq + 0.4)), layer=M1, texttype=TXT))


# ---------------------------------------------------------------- output
def png(gds, path):
    """Small PNG through KLayout's layout view, 800 px wide, each unit labelled.

    The labels are drawn on the view's copy of the layout, on layers of their own
    at each placed unit's centre (NOTES), and never reach the GDS."""
    import klayout.db as kdb
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(PDK + "/tech/sg13g2.lyp")
    view.set_config("background-color", "#ffffff")
    ly, cell = view.cellview(0).layout(), view.cellview(0).cell
    for c in ly.each_cell():                     # drop the PCells' text notes from the view's copy
        if c.cell_index() != cell.cell_index():
            for li in ly.layer_indexes():
                c.shapes(li).clear(kdb.Shapes.STexts)
    halo, ink = ly.layer(1000, 0), ly.layer(1000, 1)
    font = kdb.TextGenerator.default_generator()

    def label(text, x, y, h, turn=False, left=False):
        """Bold text h um high on a white plate, centred on (x, y) or starting there."""
        r = font.text(text, ly.dbu, h / font.dheight(), False, h / 50, h / 20)
        if turn:
            r.transform(kdb.Trans.R90)
        b = r.bbox()
        r.move(round(x / ly.dbu) - (b.left if left else b.center().x), round(y / ly.dbu) - b.center().y)
        cell.shapes(ink).insert(r)
        cell.shapes(halo).insert(r.bbox().enlarged(round(h / 8 / ly.dbu)))

    for text, ref, size, turn in NOTES:
        (x0, y0), (x1, y1) = ref.bounding_box()
        label(text, (x0 + x1) / 2, (y0 + y1) / 2, size, turn)
    (x0, y0), _ = top.bounding_box()
    for i, line in enumerate(["C1m C2m: measurement C1, C2    C1r C2r: reference C1, C2",
                              "string: test string   R ref: R_ref   dummy: on vss   pin dummy: xr to vss"]):
        label(line, x0, y0 - 4.0 - 5.0 * i, 3.2, left=True)

    for layer, color in ((halo, 0xffffff), (ink, 0xb00000)):
        lp = lay.LayerPropertiesNode()
        lp.source = f"{ly.get_info(layer).layer}/{ly.get_info(layer).datatype}@1"
        lp.fill_color = lp.frame_color = color
        lp.dither_pattern = 0                    # solid
        view.insert_layer(view.end_layers(), lp)     # drawn last, over the layout
    view.max_hier()
    view.zoom_fit()
    b = cell.dbbox()
    view.save_image(path, 800, round(800 * b.height() / b.width()))


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--png", help="write a PNG of the layout here")
    args = ap.parse_args()
    cells = pcells()
    a = draw_caps(cells)
    draw_resistors(cells, a)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(top, *top.dependencies(True))
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    lib.write_gds(OUT)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"benzol_array: {x1 - x0:.2f} x {y1 - y0:.2f} um, area {(x1 - x0) * (y1 - y0):.0f} um^2 -> {OUT}")
    if args.png:
        png(OUT, args.png)
        print(f"png: {args.png} ({os.path.getsize(args.png)} bytes)")


if __name__ == "__main__":
    main()
