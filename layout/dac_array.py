# dac_array layout: the unit-cell array on the kit's PCells

import pya

GDS = gds  # noqa: F821 (make layout passes -rd gds=...)
ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("dac_array")
LAY = {n: ly.layer(*ld) for n, ld in {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "M1": (8, 0), "V1": (19, 0), "M2": (10, 0),
    "V2": (29, 0), "M3": (30, 0), "V3": (49, 0), "M4": (50, 0), "M1.pin": (8, 2), "M2.pin": (10, 2),
    "M3.pin": (30, 2), "M4.pin": (50, 2)}.items()}

def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(LAY[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

def via(cell, n, x, y, pad=0.38):
    """Via n (1: M1-M2, 2: M2-M3, 3: M3-M4) at (x, y), with a pad on the upper metal when pad is set."""
    rect(cell, "V%d" % n, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    if pad:
        rect(cell, "M%d" % (n + 1), x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)

def place(cell, child, x, y):
    cell.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(pya.DVector(x, y))))

def label(layer, name, x1, y1, x2, y2):
    rect(top, layer + ".pin", x1, y1, x2, y2)
    top.shapes(LAY[layer + ".pin"]).insert(pya.DText(name, pya.DTrans(pya.DVector((x1 + x2) / 2, (y1 + y2) / 2))))

_pcells = {}
def pcell(name, **params):
    """Each PCell variant is made once (IHP's PCells are slow) and placed as instances."""
    key = (name, tuple(sorted(params.items())))
    if key not in _pcells:
        _pcells[key] = ly.create_cell(name, "SG13_dev", params)
    return _pcells[key]

# common-centroid assignment
# Quadrant Q0 (grid rows and columns 0..7, (7, 7) next to the centre) is mirrored about both axes of
# the 16 x 16 grid. Its rows and columns split into A = {0,3,5,6} and B = {1,2,4,7}: both sets have the
# same sum (14) and sum of squares (70), so a cell with one unit in each row and each column of a set
# cancels linear and quadratic gradients alike. The four 4 x 4 blocks (A|B x A|B) each hold four such
# patterns (Latin square (q - p) mod 4): 15 MSB cells, and the diagonal of block B x B for b3 (Q0 (2,2)
# and (4,4)), b2 ((1,1)) and the four places next to the centre (b1 at (7,7) and (8,8), b0 at (7,8),
# the spare unit at (8,7)).
SETS = ((0, 3, 5, 6), (1, 2, 4, 7))
B3, B2, B1, B0, SPARE = 16, 17, 18, 19, 0

def cell_of(r, c):
    """Cell number (1..15 MSB, 16..19 b3..b0, 0 spare) of the unit at grid row r, column c (0..15)."""
    if (r, c) in ((7, 7), (8, 8)):
        return B1
    if (r, c) == (7, 8):
        return B0
    if (r, c) == (8, 7):
        return SPARE
    i, j = min(r, 15 - r), min(c, 15 - c)
    si, sj = int(i in SETS[1]), int(j in SETS[1])
    p, q = SETS[si].index(i), SETS[sj].index(j)
    block, pattern = 2 * si + sj, (q - p) % 4
    if block == 3 and pattern == 0:
        return {1: B2, 2: B3, 4: B3}[i]
    n = 4 * block + pattern  # 0..15 without 12
    return n + 1 if n < 12 else n

GRID = [[cell_of(r, c) for c in range(16)] for r in range(16)]
WEIGHT = {k: 16 for k in range(1, 16)}
WEIGHT.update({B3: 8, B2: 4, B1: 2, B0: 1})
for k, w in WEIGHT.items():
    assert sum(row.count(k) for row in GRID) == w, k

# unit and dummy unit
# Four 2u/10u devices stacked in y at 2.36 um (their poly abuts into one gate), XM4 (source, vss) at the
# bottom, XM1 (drain) at the top; S/D joined by M1 straps as a serpentine (right, left, right), the gate
# contacted in a row above the stack. Drain: via stack to M3 at x 0..0.3, y 8.08.
DEV_Y = (0.0, 2.36, 4.72, 7.08)
PX, PY = 11.4, 11.2                       # unit pitch
RAIL = (-1.21, -0.61)                     # vss M1 rail over the ptap row under each unit row
TRACK_Y = [1.0 + 0.7 * t for t in range(9)]   # M2 track centres over the unit row, one a cell
GATE_Y = 9.38                             # gate pad and vbn M2 line centre
D_Y = 8.08                                # drain via stack
nmos_u = pcell("nmos", w="2u", l="10u", ng="1")
ptap_h = pcell("ptap1", w="10u", l="0.78u")   # Activ 10 x 0.78 um
ptap_v = pcell("ptap1", w="0.78u", l="10u")   # Activ 0.78 x 10 um

def stack_cell(name, dummy):
    c = ly.create_cell(name)
    for y in DEV_Y:
        place(c, nmos_u, 0, y)
    rect(c, "GatPoly", 0.34, -0.18, 10.34, 9.53)
    for n in range(19):
        x = 0.8 + 0.5 * n
        rect(c, "Cont", x, 9.30, x + 0.16, 9.46)
    if dummy:  # every node on vss: left strips (d, n2, s), right strips (n1, n3) and the gate pad
        rect(c, "M1", 0.07, -0.8, 0.23, 9.08)
        rect(c, "M1", 10.45, -0.8, 10.61, 9.51)
        rect(c, "M1", 0.6, 9.25, 10.61, 9.51)
        return c
    rect(c, "M1", 10.45, 4.72, 10.61, 9.08)   # n1: XM1 to XM2
    rect(c, "M1", 0.07, 2.36, 0.23, 6.72)     # n2: XM2 to XM3
    rect(c, "M1", 10.45, 0.0, 10.61, 4.36)    # n3: XM3 to XM4
    rect(c, "M1", 0.07, -0.8, 0.23, 2.0)      # s: down to the vss rail
    rect(c, "M1", 0.6, 9.25, 10.0, 9.51)      # gate pad
    for x in (2.0, 5.0, 8.0):
        via(c, 1, x, GATE_Y, pad=None)        # to the row's vbn M2 line
    rect(c, "M1", 0.0, 7.6, 0.30, 8.56)       # drain pad
    via(c, 1, 0.15, D_Y, pad=None)
    rect(c, "M2", 0.0, 7.83, 0.30, 8.33)
    via(c, 2, 0.15, D_Y, pad=None)
    rect(c, "M3", 0.0, 7.83, 0.30, 8.33)
    return c

unit = stack_cell("dac_unit", dummy=False)
dummy = stack_cell("dac_dummy", dummy=True)

# array: 18 x 18 places, the dummy ring, ties and rails
XR = 17 * PX + 10.68                      # right edge of the units
tracks = {}                               # (array row, cell) -> track y
for r in range(18):
    y0 = r * PY
    if r in (0, 17):
        wired = {}
    else:                                 # the cell each unit's drain is wired to, and the row's tracks
        wired = {c: GRID[r - 1][c - 1] for c in range(1, 17)}
    row_cells = sorted(set(wired.values()) - {SPARE})
    for c in range(18):
        x0 = c * PX
        if c not in wired:
            place(top, dummy, x0, y0)
            continue
        k = wired[c]
        place(top, unit, x0, y0)
        if k == SPARE:                    # drain to vss: stub down to the rail
            rect(top, "M3", x0, y0 + RAIL[0] + 0.05, x0 + 0.3, y0 + 8.33)
            via(top, 2, x0 + 0.15, y0 - 0.91, pad=None)
            rect(top, "M2", x0, y0 - 1.16, x0 + 0.3, y0 - 0.66)
            via(top, 1, x0 + 0.15, y0 - 0.91, pad=None)
            continue
        ty = y0 + TRACK_Y[row_cells.index(k)]
        tracks[(r, k)] = ty
        rect(top, "M3", x0, ty - 0.15, x0 + 0.3, y0 + 8.33)
        via(top, 2, x0 + 0.15, ty, pad=None)
    if wired:
        for ty in TRACK_Y[:len(row_cells)]:
            rect(top, "M2", 0.0, y0 + ty - 0.12, XR, y0 + ty + 0.12)
        rect(top, "M2", 0.0, y0 + GATE_Y - 0.13, XR, y0 + GATE_Y + 0.13)   # vbn line
YBOT = -17.0                              # ptap row under the cascode and switch row
for r in list(range(19)) + [None]:        # tie rows: under each unit row, above the top row, at the bottom
    y0 = r * PY if r is not None else YBOT + 1.3
    for c in range(18):
        place(top, ptap_h, c * PX + 0.34, y0 - 1.3)
    rect(top, "M1", -1.9, y0 + RAIL[0], XR + 1.9, y0 + RAIL[1])
for n in range(int((18 * PY + RAIL[1] - YBOT - 10) // PY) + 1):  # ties down both edges, under the vss M1 bars
    y = YBOT + n * PY
    place(top, ptap_v, -2.0, y)
    place(top, ptap_v, XR + 1.22, y)
YTOP = 18 * PY + RAIL[1]
rect(top, "M1", -1.9, YBOT + 0.09, -1.3, YTOP)
rect(top, "M1", XR + 1.3, YBOT + 0.09, XR + 1.9, YTOP)

# cascodes and switch pairs, one column a cell, under the array
PC = 10.6
XCOL = {k: XR / 2 + (k - 10) * PC for k in range(1, 20)}
X_VBN = 5.0                               # vbn M4 line, over the left dummy column
def clear(x):
    """M4 via pads must clear the unit drain stubs (x 0..0.3 in each unit): the M4 line moves 1.2 um."""
    return 0.7 < x % PX < PX - 0.4
X4 = {k: x if clear(x) else x + 1.2 for k, x in XCOL.items()}   # each cell's M4 line
assert all(clear(x) for x in list(X4.values()) + [X_VBN])
TC, BP, BN = -4.22, -11.6, -15.0          # cascode top; switch bottoms (iout, idump)

def fet(w, ng, xc, y0, gate_to=None, a_to=None, b_to=None):
    """A kit nmos, L = 1 um, centred on xc, bottom at y0: gate fingers joined in poly with an M1 pad on
    top; even S/D strips (A) joined in M1 under the device; odd strips (B) joined in M2 across it.
    gate_to, a_to, b_to stretch the gate pad, the A bar and the B bar to reach that x."""
    dev = pcell("nmos", w="%gu" % w, l="1u", ng=str(ng))
    wd, h = 0.3 + 1.38 * ng, w / ng
    x0 = xc - wd / 2
    place(top, dev, x0, y0)
    sx = [x0 + 0.15 + 1.38 * i for i in range(ng + 1)]
    rect(top, "GatPoly", x0 + 0.34, y0 + h + 0.18, x0 + wd - 0.34, y0 + h + 0.52)
    for i in range(ng):
        xf = x0 + 0.84 + 1.38 * i
        rect(top, "Cont", xf - 0.08, y0 + h + 0.27, xf + 0.08, y0 + h + 0.43)
    g = [x0 + 0.34, x0 + wd - 0.34] + ([gate_to + 0.2] if gate_to is not None else [])
    rect(top, "M1", min(g), y0 + h + 0.22, max(g), y0 + h + 0.48)
    a = [sx[0] - 0.2, sx[0::2][-1] + 0.2] + ([a_to - 0.2, a_to + 0.2] if a_to is not None else [])
    rect(top, "M1", min(a), y0 - 0.5, max(a), y0 - 0.2)
    for x in sx[0::2]:
        rect(top, "M1", x - 0.08, y0 - 0.5, x + 0.08, y0)
    b = [sx[1] - 0.3, sx[-2 if ng % 2 == 0 else -1] + 0.3] + ([b_to - 0.2, b_to + 0.2] if b_to is not None else [])
    for x in sx[1::2]:
        rect(top, "M1", x - 0.145, y0, x + 0.145, y0 + h)
        via(top, 1, x, y0 + h / 2, pad=None)
    rect(top, "M2", min(b), y0 + h / 2 - 0.15, max(b), y0 + h / 2 + 0.15)
    return {"gate": y0 + h + 0.35, "a": y0 - 0.35, "b": y0 + h / 2, "a_x": sx[0::2], "h": h}

for k, xc in XCOL.items():
    w = WEIGHT[k]
    ng = {16: 4, 8: 2}.get(w, 1)
    xs, xp, xn = xc - 2.0, xc + 1.8, xc + 2.5   # M3 lines: node x, swp, swn
    mc = fet(w, ng, xc, TC - w / ng, a_to=xs, b_to=X4[k])              # cascode: B = s, A = x, gate vbc
    mp = fet(w / 2, ng, xc, BP, gate_to=xp, b_to=xs)                # switch to iout: B = x, A = iout
    mn = fet(w / 2, ng, xc, BN, gate_to=xn, b_to=xs)                # switch to idump: B = x, A = idump
    via(top, 1, xc, mc["gate"], pad=None)                           # gate to the vbc line
    for m in (mp, mn):                                              # A bars to the iout / idump lines
        for x in m["a_x"]:
            via(top, 1, x, m["a"], pad=None)
    via(top, 1, xs, mc["a"]); via(top, 2, xs, mc["a"], pad=None)     # node x: cascode A up to M3
    via(top, 2, xs, mp["b"], pad=None); via(top, 2, xs, mn["b"], pad=None)
    rect(top, "M3", xs - 0.15, mn["b"] - 0.15, xs + 0.15, mc["a"] + 0.19)
    for xg, m, name in ((xp, mp, "swp%d" % k), (xn, mn, "swn%d" % k)):
        via(top, 1, xg, m["gate"]); via(top, 2, xg, m["gate"], pad=None)
        rect(top, "M3", xg - 0.15, YBOT - 0.5, xg + 0.15, m["gate"] + 0.19)
        label("M3", name, xg - 0.15, YBOT - 0.5, xg + 0.15, YBOT - 0.2)
    # The cell's M4 line: from its highest track down to the cascode's B bar (node s).
    ys = [ty for (r, kk), ty in tracks.items() if kk == k]
    x4 = X4[k]
    for ty in ys:
        via(top, 2, x4, ty); via(top, 3, x4, ty, pad=None)
    via(top, 2, x4, mc["b"]); via(top, 3, x4, mc["b"], pad=None)
    rect(top, "M4", x4 - 0.15, mc["b"] - 0.2, x4 + 0.15, max(ys) + 0.2)

XL, XRB = XCOL[1] - 4.0, XCOL[19] + 4.5
rect(top, "M2", -1.5, TC + 0.22, XRB, TC + 0.48)                   # vbc line over the cascode gate pads
rect(top, "M2", XL, BP - 0.5, XRB, BP - 0.2)                       # iout
rect(top, "M2", XL, BN - 0.5, XRB, BN - 0.2)                       # idump
for r in range(1, 17):                                             # vbn: every row's M2 line to one M4 line
    via(top, 2, X_VBN, r * PY + GATE_Y); via(top, 3, X_VBN, r * PY + GATE_Y, pad=None)
rect(top, "M4", X_VBN - 0.15, YBOT - 0.5, X_VBN + 0.15, 16 * PY + GATE_Y + 0.2)

label("M1", "vss", -1.9, 0.0, -1.3, 2.0)
label("M4", "vbn", X_VBN - 0.15, YBOT - 0.5, X_VBN + 0.15, YBOT - 0.2)
label("M2", "vbc", -1.5, TC + 0.22, -1.0, TC + 0.48)
label("M2", "iout", XRB - 0.5, BP - 0.5, XRB, BP - 0.2)
label("M2", "idump", XRB - 0.5, BN - 0.5, XRB, BN - 0.2)

ly.write(GDS)
print("dac_array: %s, %.1f x %.1f um" % (GDS, top.dbbox().width(), top.dbbox().height()))
