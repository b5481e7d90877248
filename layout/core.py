# CDS core layout: cds_ota and cds_caps on SG13G2, each its own top cell and GDS.
# Run: make layout (klayout -zz -t -r layout/core.py -rd out=build/layout, with KLAYOUT_PATH at
#      the kit's klayout folder for its PCells, library SG13_dev); sizes from cells/*.spice
import os
import pya

OUT = globals().get("out", "build/layout")
LIB = "SG13_dev"

# layers (kit layer map, libs.tech/klayout/tech/sg13g2.lyp)
ACTIV, GATPOLY, CONT, NWELL, PSD, TGO = (1, 0), (5, 0), (6, 0), (31, 0), (14, 0), (44, 0)
M1, V1, M2, V2, M3, V3, M4, V4, M5 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TV1, TM1 = (125, 0), (126, 0)
PIN = {M1: (8, 2), M2: (10, 2), M3: (30, 2), TM1: (126, 2)}
TXT = {M1: (8, 25), M2: (10, 25), M3: (30, 25), TM1: (126, 25)}


class Cell:
    """One top cell: rectangles in um, kit PCells placed by their origin."""

    def __init__(self, name):
        self.ly = pya.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell(name)
        self.name = name

    def box(self, layer, x1, y1, x2, y2):
        li = self.ly.layer(*layer)
        self.top.shapes(li).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def pcell(self, name, x, y, **p):
        c = self.ly.create_cell(name, LIB, {k: str(v) for k, v in p.items()})
        self.top.insert(pya.DCellInstArray(c.cell_index(), pya.DTrans(x, y)))
        return c

    def shapes_of(self, cell, layer, x, y):
        r = pya.Region(cell.begin_shapes_rec(self.ly.layer(*layer))).merged()
        return [b.to_dtype(self.ly.dbu).moved(x, y) for b in (p.bbox() for p in r.each())]

    def port(self, layer, name, x, y, half=0.1):
        self.box(PIN[layer], x - half, y - half, x + half, y + half)
        self.top.shapes(self.ly.layer(*TXT[layer])).insert(pya.DText(name, pya.DTrans(x, y)))

    def via(self, layer, x, y, lower, upper, size, enc_lo, enc_up):
        # one via, its lower and upper metal pads (end caps along x)
        h = size / 2
        self.box(layer, x - h, y - h, x + h, y + h)
        self.box(lower, x - h - enc_lo[0], y - h - enc_lo[1], x + h + enc_lo[0], y + h + enc_lo[1])
        self.box(upper, x - h - enc_up[0], y - h - enc_up[1], x + h + enc_up[0], y + h + enc_up[1])

    def v1(self, x, y):
        self.via(V1, x, y, M1, M2, 0.19, (0.01, 0.05), (0.05, 0.055))

    def v2(self, x, y):
        self.via(V2, x, y, M2, M3, 0.19, (0.05, 0.055), (0.055, 0.05))

    def write(self):
        os.makedirs(OUT, exist_ok=True)
        self.top.flatten(True)   # one flat top cell (no PCell sub-cells)
        self.ly.write(os.path.join(OUT, self.name + ".gds"))


# ---------------------------------------------------------------- cds_ota
RAIL = 0.30          # M2 rail width
TRUNK = 0.30         # M3 trunk width
TPITCH = 0.80        # M3 trunk pitch (left channel)
# trunks of nets that join rows, left to right toward the devices
TRUNKS = ["VDDA", "VSS", "OUT", "d1", "sb", "sa", "tail", "fb", "fa"]
PORT_X = -0.6 - TPITCH * len(TRUNKS) - 0.6    # left end of the gate rails (port labels)


def trunk_x(net):
    return -0.6 - TPITCH * (len(TRUNKS) - TRUNKS.index(net))


def mos(c, kind, x, y, w, l, ng, sd, gate, gate_side, rails, dummy=None):
    """A kit MOS PCell of ng fingers (w total) at (x, y); sd = (net of even strips, odd strips);
    gate bar of poly and M1 above ('top') or below ('bot'); rails = {net: y} of the row's M2 rails.
    dummy: the net that every terminal of a dummy ties to. Returns {net: [x of its vias]}."""
    cell = c.pcell(kind, x, y, w="%gu" % w, l="%gu" % l, ng=ng)
    wf = w / ng
    strips = sorted(b.center().x for b in c.shapes_of(cell, M1, x, y))
    polys = sorted((b.left, b.right) for b in c.shapes_of(cell, GATPOLY, x, y))
    p0, p1 = polys[0][0], polys[-1][1]
    if gate_side == "top":
        pb, mb = (y + wf + 0.18, y + wf + 0.52), (y + wf + 0.20, y + wf + 0.50)
    else:
        pb, mb = (y - 0.52, y - 0.18), (y - 0.50, y - 0.20)
    # gate bar: poly across the fingers, contacts on each finger, M1 over them
    c.box(GATPOLY, p0, pb[0], p1, pb[1])
    yc = (pb[0] + pb[1]) / 2
    for a, b in polys:
        n = max(1, int((b - a - 0.14) // 0.34))
        x0 = (a + b) / 2 - (n - 1) * 0.17
        for i in range(n):
            c.box(CONT, x0 + i * 0.34 - 0.08, yc - 0.08, x0 + i * 0.34 + 0.08, yc + 0.08)
    vias = {}
    if dummy:
        c.box(M1, strips[0] - 0.08, mb[0], strips[-1] + 0.08, mb[1])
        # dummy: every strip tied to the gate bar, all on the row's rail of that net
        for sx in strips:
            c.box(M1, sx - 0.08, y + wf - 0.1, sx + 0.08, mb[1])
            c.v1(sx, rails[dummy])
            vias.setdefault(dummy, []).append(sx)
        return vias
    c.box(M1, p0, mb[0], p1, mb[1])
    for k, sx in enumerate(strips):
        net = sd[k % 2]
        c.v1(sx, rails[net])
        vias.setdefault(net, []).append(sx)
    gx = (p0 + p1) / 2
    c.v1(gx, yc)
    vias.setdefault(gate, []).append(gx)
    return vias


def rails_to_left(c, vias, rail_y, labels):
    """M2 rail of each net from its trunk (or the port end) to its last via."""
    for net, xs in vias.items():
        y = rail_y[net]
        x_end = max(xs) + 0.2
        if net in TRUNKS:
            xt = trunk_x(net)
            c.box(M2, xt - 0.2, y - RAIL / 2, x_end, y + RAIL / 2)
            c.v2(xt, y)
        else:
            c.box(M2, PORT_X, y - RAIL / 2, x_end, y + RAIL / 2)
            if net in labels:
                c.port(M2, net, PORT_X + 0.15, y)


def tap_row(c, kind, x0, x1, y, net):
    """Substrate (ptap1) or n-well (ntap1) tie strip, 1 um tall, on a M2 rail to its trunk."""
    cell = c.pcell(kind, x0, y, w="%gu" % (x1 - x0), l="1u")
    for b in c.shapes_of(cell, M1, x0, y):
        c.box(M1, b.left, b.bottom, b.right, b.top)
    xs = [x0 + 0.5 + i * 2.0 for i in range(int((x1 - x0 - 0.6) // 2.0) + 1)]
    for sx in xs:
        c.v1(sx, y + 0.5)
    return {net: xs}


def row(c, y, plan, units, rails, x0=0.0, gap=0.8):
    """One row of MOS units left to right as in plan (a letter a unit); units[letter] =
    (kind, w, l, ng, sd, gate, gate side) or (kind, w, l, ng, dummy net). Returns (vias, right end)."""
    v, x = {}, x0
    for ch in plan:
        u = units[ch]
        kind, w, l, ng = u[:4]
        if len(u) == 5:
            got = mos(c, kind, x, y, w, l, ng, None, None, "top", rails, dummy=u[4])
        else:
            got = mos(c, kind, x, y, w, l, ng, u[4], u[5], u[6], rails)
        for net, xs in got.items():
            v.setdefault(net, []).extend(xs)
        x += ng * (l + 0.38) + 0.30 + gap          # Activ width of the kit's HV PCell
    return v, x - gap


def draw_ota():
    c = Cell("cds_ota")
    x0 = 0.0
    # row y origins (bottom of Activ); rails in each row at distinct heights
    y_tap0, y_r0, y_r1, y_tap1, y_r2 = -2.2, 0.0, 5.0, 9.0, 11.6
    y_r3, y_tap2, y_r4, y_tap3 = 20.6, 28.4, 31.0, 38.6
    rows, ends = [], []
    DN = ("nmosHV", 3, 2, 1, "VSS")               # nMOS dummy, one 3u finger
    DP = ("pmosHV", 6, 2, 1, "VDDA")              # pMOS dummy, one 6u finger

    # row 0: mirror bottoms XM7 (A) XM8 (B) common-centroid, one 3u finger a unit; tail XM0
    r = {"VSS": y_r0 + 0.45, "sa": y_r0 + 1.15, "sb": y_r0 + 1.85, "tail": y_r0 + 2.55,
         "d1": y_r0 + 3.35, "VBN": y_r0 - 0.35}
    u = {"A": ("nmosHV", 3, 2, 1, ("VSS", "sa"), "d1", "top"),
         "B": ("nmosHV", 3, 2, 1, ("VSS", "sb"), "d1", "top"),
         "T": ("nmosHV", 12, 2, 4, ("VSS", "tail"), "VBN", "bot"), "D": DN}
    v, e = row(c, y_r0, "DABBADTD", u, r)
    rows.append((v, r)), ends.append(e)

    # row 1: mirror cascodes XM9 (A: d1 over sa), XM10 (B: OUT over sb), common-centroid
    r = {"VSS": y_r1 + 0.35, "sa": y_r1 + 0.95, "d1": y_r1 + 1.55, "sb": y_r1 + 2.15,
         "OUT": y_r1 + 2.75, "VBNC": y_r1 + 3.35}
    u = {"A": ("nmosHV", 3, 2, 1, ("sa", "d1"), "VBNC", "top"),
         "B": ("nmosHV", 3, 2, 1, ("sb", "OUT"), "VBNC", "top"), "D": DN}
    v, e = row(c, y_r1, "DABBAD", u, r)
    rows.append((v, r)), ends.append(e)

    # row 2: input pair, common centroid D A B B A D (A = XM1, B = XM2, 10u of 2 x 5u each)
    r = {"VSS": y_r2 + 0.6, "tail": y_r2 + 1.6, "fa": y_r2 + 2.6, "fb": y_r2 + 3.6,
         "INP": y_r2 + 5.35, "INN": y_r2 - 0.35}
    u = {"A": ("nmosHV", 10, 1, 2, ("tail", "fa"), "INP", "top"),
         "B": ("nmosHV", 10, 1, 2, ("tail", "fb"), "INN", "bot"),
         "D": ("nmosHV", 10, 1, 2, "VSS")}
    v, e = row(c, y_r2, "DABBAD", u, r)
    rows.append((v, r)), ends.append(e)

    # row 3 (n-well): pMOS cascodes XM5 (A: d1 over fa), XM6 (B: OUT over fb), one 6u finger a unit
    r = {"fa": y_r3 + 0.6, "d1": y_r3 + 1.6, "fb": y_r3 + 2.6, "OUT": y_r3 + 3.6,
         "VDDA": y_r3 + 4.6, "VBPC": y_r3 + 6.35}
    u = {"A": ("pmosHV", 6, 1, 1, ("fa", "d1"), "VBPC", "top"),
         "B": ("pmosHV", 6, 1, 1, ("fb", "OUT"), "VBPC", "top"), "D": DP}
    v, e = row(c, y_r3, "DABBAD", u, r)
    rows.append((v, r)), ends.append(e)

    # row 4 (n-well): folded sources XM3 (A: fa), XM4 (B: fb), common-centroid, 3 x 6u a unit
    r = {"VDDA": y_r4 + 0.6, "fa": y_r4 + 2.0, "fb": y_r4 + 3.4, "VBP": y_r4 + 6.35}
    u = {"A": ("pmosHV", 18, 2, 3, ("VDDA", "fa"), "VBP", "top"),
         "B": ("pmosHV", 18, 2, 3, ("VDDA", "fb"), "VBP", "top"), "D": DP}
    v, e = row(c, y_r4, "DABBAD", u, r)
    rows.append((v, r)), ends.append(e)
    x_end = max(ends)

    # ties: substrate below row 0 and between rows 1 and 2; n-well between rows 3, 4 and on top
    for kind, y, net in [("ptap1", y_tap0, "VSS"), ("ptap1", y_tap1, "VSS"),
                         ("ntap1", y_tap2, "VDDA"), ("ntap1", y_tap3, "VDDA")]:
        v = tap_row(c, kind, x0, x_end, y, net)
        rows.append((v, {net: y + 0.5}))

    labels = ["INP", "INN", "VBN", "VBNC", "VBP", "VBPC"]
    for v, r in rows:
        rails_to_left(c, v, r, labels)

    # M3 trunks: each from its lowest to its highest rail
    for net in TRUNKS:
        ys = [r[net] for v, r in rows if net in v]
        xt = trunk_x(net)
        c.box(M3, xt - TRUNK / 2, min(ys) - 0.2, xt + TRUNK / 2, max(ys) + 0.2)
        if net in ("VDDA", "VSS", "OUT"):
            c.port(M3, net, xt, min(ys))

    # wells and thick gate oxide over the whole core
    c.box(NWELL, x0 - 1.2, y_r3 - 1.3, x_end + 1.2, y_tap3 + 1.8)
    c.box(TGO, x0 - 1.0, y_tap0 - 0.6, x_end + 1.0, y_tap3 + 2.1)
    c.write()
    return c


# ---------------------------------------------------------------- cds_caps
UNIT = 9.07          # cap_cmim unit, w = l (cells/cds_caps.spice)
PITCH = 13.0         # unit pitch: 10.27 um of Metal5 plate, 2.73 um gap for the plate taps
ARM = (PITCH - UNIT) / 2   # X arm past the MIM edge: to the middle of the gap
# common-centroid plan, row 0 at the bottom: C = Cin (COL), F = Cf (CFB), D = dummy (VSS)
PLAN = ["DCCD",
        "CFCD",
        "DCFC",
        "DCCD"]
NET = {"C": "COL", "F": "CFB", "D": "VSS"}


def draw_caps():
    c = Cell("cds_caps")
    n = len(PLAN)
    # M4 tracks in the gap left of each column: two nets each, (net, x)
    tracks = {}
    for col in range(n):
        nets = sorted({NET[PLAN[r][col]] for r in range(n)})
        gx = col * PITCH - (PITCH - UNIT) / 2     # centre of the gap left of this column
        for i, net in enumerate(nets):
            tracks[(col, net)] = gx - 0.4 + 0.8 * i
    y_bus = {"COL": -4.0, "CFB": -5.2, "VSS": -6.4}
    for r in range(n):
        for col in range(n):
            kind = PLAN[r][col]
            net = NET[kind]
            x, y = col * PITCH, r * PITCH
            c.pcell("cmim", x, y, w="%gu" % UNIT, l="%gu" % UNIT)
            # bottom plate tap into the left gap, low on the plate; vias onto its net's track
            tx0 = x - 0.6 - 2.0
            c.box(M5, tx0, y + 0.6, x - 0.6, y + 2.2)
            xt = tracks[(col, net)]
            for vy in (y + 0.9, y + 1.4, y + 1.9):
                c.box(V4, xt - 0.095, vy - 0.095, xt + 0.095, vy + 0.095)
            if kind == "D":
                # dummy top plate to its own bottom plate: TopVia1 on the tap, off the MIM
                c.box(TM1, x - 2.4, y + 0.125, x + 2.0, y + 2.2)
                c.box(TV1, x - 1.98, y + 1.19, x - 1.56, y + 1.61)
    # top plates on X: every used unit gets the same four TopMetal1 arms, over its bottom-plate
    # ring to the middle of the gap, so each carries the same X wiring (Cin/Cf stays 8:2);
    # arms of neighbouring used units meet and join the plates
    used = [(r, col) for r in range(n) for col in range(n) if PLAN[r][col] != "D"]
    for (r, col) in used:
        x, y = col * PITCH, r * PITCH
        c.box(TM1, x - ARM, y + 6.0, x + UNIT + ARM, y + 8.0)
        c.box(TM1, x + 3.5, y - ARM, x + 5.5, y + UNIT + ARM)
    # M4 tracks down to the M3 buses below the array
    for (col, net), xt in tracks.items():
        rows = [r for r in range(n) if NET[PLAN[r][col]] == net]
        c.box(M4, xt - 0.2, y_bus[net] - 0.5, xt + 0.2, max(rows) * PITCH + 2.2)
        for dy in (-0.25, 0.25):
            c.box(V3, xt - 0.095, y_bus[net] + dy - 0.095, xt + 0.095, y_bus[net] + dy + 0.095)
    xl = -(PITCH - UNIT) / 2 - 1.0
    xr = (n - 1) * PITCH + UNIT + 1.0
    for net, yb in y_bus.items():
        c.box(M3, xl, yb - 0.4, xr, yb + 0.4)
        c.port(M3, net, xl + 0.5, yb)
    c.port(TM1, "X", 1 * PITCH + 4.5, 1 * PITCH + 4.5)
    c.write()
    return c


draw_ota()
draw_caps()
