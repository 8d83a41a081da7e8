# osc_core layout: one oscillator of the injection-locked pair, IHP SG13G2.
#
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/osc_core.py
#       [-rd netlist=build/xschem/osc_core.spice] [-rd out=build/layout/osc_core.gds]
# (its picture, doc/osc_core_layout.png, is written by layout/ilo_pair.py: make layout-plot)
#
# Device sizes come from the xschem netlist by instance name, so a refitted cmim moves here by itself.
# Plan (um, x = 0 is the tank's axis; P on the left half, N on the right, every tank device a mirror pair):
#   top edge    VSS rail; P and N on TopMetal2 over the fixed caps CF1 | CF2
#   R1          M1 | M2  cross-coupled pair, gates crossed just above on Metal2
#   T1          M0 tail
#   R2          M4 | M3  sense injection pair, gates to the cell's sides on Metal2
#   T2          M5 sense tail
#   R3          M7 | M6  acquisition pair
#   S, T3       M9 switch, M8 acquisition tail
#   bias        M3R, MNA, MB; RLS; MPB, MPA over a VDD rail at the bottom edge; CBI | CIB above them
# The drains of R1..R3 meet the P and N trunks (Metal3, x = -/+ T_X); sources go down to their tails on
# Metal2 jumpers; tails' sources run on Metal1 to the substrate-tie columns at both sides.
import pya

NETLIST = globals().get("netlist", "build/xschem/osc_core.spice")
OUT = globals().get("out", "build/layout/osc_core.gds")


def sizes(path):
    """{instance: (model, nodes, {param: value})} from a flat xschem subcircuit; wire estimates skipped."""
    devices = {}
    for line in open(path):
        words = line.split()
        if not words or not words[0].upper().startswith("X") or "cparasitic" in words:
            continue
        params = dict(w.split("=", 1) for w in words if "=" in w)
        plain = [w for w in words[1:] if "=" not in w]
        devices[words[0].upper()] = (plain[-1], plain[:-1], params)
    return devices


DEV = sizes(NETLIST)
ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
core = ly.create_cell("osc_core")

LAYER = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "MIM": (36, 0), "Metal1": (8, 0),
         "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
         "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
         "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
# via between METALS[i] and METALS[i+1]: (cut, size, space, space in arrays of 3x3 or more, lower and upper enclosure)
VIAS = [("Via1", 0.19, 0.22, 0.29, 0.05, 0.05), ("Via2", 0.19, 0.22, 0.29, 0.05, 0.05),
        ("Via3", 0.19, 0.22, 0.29, 0.05, 0.05), ("Via4", 0.19, 0.22, 0.29, 0.05, 0.05),
        ("TopVia1", 0.42, 0.42, 0.42, 0.10, 0.42), ("TopVia2", 0.9, 1.06, 1.06, 0.5, 0.5)]
MIN_PAD = {"TopMetal1": 1.64, "TopMetal2": 2.0}
MIN_AREA = 0.144  # Metal2..Metal5 (Mn.d)


def li(name):
    return ly.layer(*LAYER[name])


def snap(v):
    return round(v / 0.005) * 0.005  # the kit's 5 nm drawing grid


def rect(layer, x1, y1, x2, y2, cell=core):
    cell.shapes(li(layer)).insert(pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def label(metal, text, x, y):
    """A port: text on the metal's label purpose (25), on drawn metal of the top cell."""
    core.shapes(ly.layer(LAYER[metal][0], 25)).insert(pya.DText(text, x, y))


def cuts(cut, size, space, big_space, x1, y1, x2, y2):
    """A centred array of square cuts inside the box."""
    def count(length, gap):
        return max(1, int((length + gap) / (size + gap) + 1e-6))
    nx, ny = count(x2 - x1, space), count(y2 - y1, space)
    if nx >= 3 and ny >= 3:
        space = big_space
        nx, ny = count(x2 - x1, space), count(y2 - y1, space)
    x0 = (x1 + x2 - nx * size - (nx - 1) * space) / 2
    y0 = (y1 + y2 - ny * size - (ny - 1) * space) / 2
    for i in range(nx):
        for j in range(ny):
            x, y = x0 + i * (size + space), y0 + j * (size + space)
            rect(cut, x, y, x + size, y + size)


def stack(x1, y1, x2, y2, lo, hi, pads=True):
    """Metal pads from lo to hi over the box (TopMetal pads grown to their minimum width) and the vias between."""
    cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
    a, b = METALS.index(lo), METALS.index(hi)
    boxes = {}
    for metal in METALS[a:b + 1]:
        half = MIN_PAD.get(metal, 0) / 2
        box = [min(x1, cx - half), min(y1, cy - half), max(x2, cx + half), max(y2, cy + half)]
        w, h = box[2] - box[0], box[3] - box[1]
        if metal != METALS[a] and metal != METALS[b] and w * h < MIN_AREA:  # an inner pad, grown along x
            grow = (MIN_AREA / h - w) / 2 + 0.005
            box[0], box[2] = box[0] - grow, box[2] + grow
        boxes[metal] = tuple(box)
        if pads:
            rect(metal, *boxes[metal])
    for i in range(a, b):
        cut, size, space, big, enc_lo, enc_hi = VIAS[i]
        lo_box, hi_box = boxes[METALS[i]], boxes[METALS[i + 1]]
        cuts(cut, size, space, big, max(lo_box[0] + enc_lo, hi_box[0] + enc_hi), max(lo_box[1] + enc_lo, hi_box[1] + enc_hi),
             min(lo_box[2] - enc_lo, hi_box[2] - enc_hi), min(lo_box[3] - enc_lo, hi_box[3] - enc_hi))


def via_at(x, y, lo, hi, w=0.29, h=0.29):
    stack(x - w / 2, y - h / 2, x + w / 2, y + h / 2, lo, hi)


def pcell(name, params, trans):
    v = variant(name, params)
    core.insert(pya.DCellInstArray(v.cell_index(), trans))
    return v


def boxes_of(variant, layer, trans):
    region = pya.Region(variant.begin_shapes_rec(li(layer)))
    return sorted((p.bbox().to_dtype(ly.dbu).transformed(trans) for p in region.each_merged()), key=lambda b: b.left)


def variant(kind, params):
    key = (kind, tuple(sorted(params.items())))
    if key not in VARIANTS:
        VARIANTS[key] = ly.create_cell(kind, "SG13_dev", params)
    return VARIANTS[key]


VARIANTS = {}


def mos_variant(name):
    model, _, p = DEV[name]
    kind = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}[model]
    return variant(kind, {"w": p["w"], "l": p["l"], "ng": int(p["ng"])})


def width(name):
    """Width of the active area of an instance's MOS."""
    return boxes_of(mos_variant(name), "Activ", pya.DTrans())[0].width()


def finger(name):
    return boxes_of(mos_variant(name), "Activ", pya.DTrans())[0].height()


class Mos:
    """The kit's MOS for one instance with its fingers strapped: a contacted poly bar joins the gates above the
    active area, a Metal1 bar joins the sources below it, and a Metal2 band over the active area joins the drains.
    x, y: the lower left of the active area, or its lower right when mirrored about a vertical axis.
    gate, source, drain: x coordinates that the gate bar, source bar and drain band must also reach."""

    GATE = (0.23, 0.47)      # gate Metal1 bar, above the top of the fingers
    SOURCE = (-0.53, -0.25)  # source Metal1 bar, below the bottom of the fingers (its lower edge as wide as asked)

    def __init__(self, name, x, y, mirror=False, gate=(), source=(), drain=(), source_w=0.28):
        t = pya.DTrans(pya.DTrans.M90, pya.DVector(x, y)) if mirror else pya.DTrans(pya.DVector(x, y))
        v = mos_variant(name)
        core.insert(pya.DCellInstArray(v.cell_index(), t))
        self.activ = boxes_of(v, "Activ", t)[0]
        self.wf = wf = self.activ.height()
        self.y = y
        fingers = boxes_of(v, "GatPoly", t)
        stripes = sorted((s.bbox().to_dtype(ly.dbu) for s in pya.Region(v.begin_shapes_rec(li("Metal1"))).each_merged()),
                         key=lambda b: b.left)
        stripes = [s.transformed(t) for s in stripes]  # the kit's order: a source first
        self.sources, self.drains = stripes[0::2], stripes[1::2]
        # gates: poly bar, contacts, Metal1 bar
        px1, px2 = min(f.left for f in fingers), max(f.right for f in fingers)
        if px2 - px1 < 0.3:
            c = (px1 + px2) / 2
            px1, px2 = c - 0.15, c + 0.15
        rect("GatPoly", px1, y + wf + 0.18, px2, y + wf + 0.50)
        n = max(1, int((px2 - px1 - 0.14 + 0.2) / 0.36 + 1e-6))
        c0 = (px1 + px2 - n * 0.16 - (n - 1) * 0.2) / 2
        for i in range(n):
            rect("Cont", c0 + i * 0.36, y + wf + 0.27, c0 + i * 0.36 + 0.16, y + wf + 0.43)
        xs = [self.activ.left, self.activ.right, c0 - 0.05, c0 + (n - 1) * 0.36 + 0.21, *gate]
        self.gate_x = (min(xs), max(xs))
        self.gate_y = y + wf + sum(self.GATE) / 2
        rect("Metal1", self.gate_x[0], y + wf + self.GATE[0], self.gate_x[1], y + wf + self.GATE[1])
        # sources: stripes down to a Metal1 bar
        for s in self.sources:
            rect("Metal1", s.left, y + self.SOURCE[1], s.right, y)
        xs = [s.left for s in self.sources] + [s.right for s in self.sources] + list(source)
        self.source_x = (min(xs), max(xs))
        self.source_lo = y + self.SOURCE[1] - source_w
        self.source_y = y + self.SOURCE[1] - source_w / 2
        rect("Metal1", self.source_x[0], self.source_lo, self.source_x[1], y + self.SOURCE[1])
        # drains: stripes widened for Via1, a Metal2 band over them
        nv = max(1, int((wf - 0.1 + 0.22) / 0.41 + 1e-6))
        v0 = y + (wf - nv * 0.19 - (nv - 1) * 0.22) / 2
        self.band_y = (v0 - 0.05, v0 + nv * 0.41 - 0.22 + 0.05)
        for d in self.drains:
            cx = d.center().x
            rect("Metal1", cx - 0.105, y, cx + 0.105, y + wf)
            for j in range(nv):
                rect("Via1", cx - 0.095, v0 + j * 0.41, cx + 0.095, v0 + j * 0.41 + 0.19)
        xs = [d.center().x - 0.15 for d in self.drains] + [d.center().x + 0.15 for d in self.drains] + list(drain)
        self.band_x = (min(xs), max(xs))
        rect("Metal2", self.band_x[0], self.band_y[0], self.band_x[1], self.band_y[1])

    @property
    def top(self):
        return self.y + self.wf + self.GATE[1]

    @property
    def bottom(self):
        return self.source_lo

    def jumpers(self, lower, xs, w=0.3):
        """Metal2 jumpers from this device's source bar down to the drain band of the device below."""
        for x in xs:
            via_at(x, self.source_y, "Metal1", "Metal2", w, 0.28)
            rect("Metal2", x - w / 2, lower.band_y[0] + 0.1, x + w / 2, self.source_y + 0.14)

    def gate_via(self, x):
        via_at(x, self.gate_y, "Metal1", "Metal2", 0.29, 0.24)


def ptap(x, y, w, l):
    """A pSD substrate tie (the kit's ptap1), w along x and l along y, lower left at (x, y)."""
    pcell("ptap1", {"w": f"{w:g}u", "l": f"{l:g}u"}, pya.DTrans(pya.DVector(x, y)))


def cmim(name, x, y):
    """The kit's MIM capacitor with its MIM box's lower left at (x, y); returns (MIM box, Metal5 plate, TopMetal1 plate)."""
    _, _, p = DEV[name]
    t = pya.DTrans(pya.DVector(x, y))
    v = pcell("cmim", {"w": p["w"], "l": p["l"]}, t)
    return boxes_of(v, "MIM", t)[0], boxes_of(v, "Metal5", t)[0], boxes_of(v, "TopMetal1", t)[0]


def um(value):
    scale = {"u": 1, "n": 1e-3}
    return float(value[:-1]) * scale[value[-1]] if value[-1] in scale else float(value) * 1e6


# ---------------------------------------------------------------------------------------------------------------
# Floorplan constants (um)
T_X = 1.76       # P and N trunks, Metal3, at x = -T_X and +T_X: over poly centres of the 0.88 um-pitch tails, so
                 # that an odd tail's unsymmetric source/drain stripes load both trunks alike
TRUNK_W = 0.8    # wide enough for the drains' few mA peak, narrow for the tank's load
G = 2.8          # tank devices' active areas start this far from the axis
ROW_GAP = 0.25   # Metal1 space between a row's source bar and the gate bar of the row below
X_E = 18.0       # the cell spans -X_E..X_E
X_IB = 16.3      # IB, Metal3, down the right side past every tail
TAP_W = 1.0      # substrate-tie columns at both sides

TAP_IN = X_E - 0.2 - TAP_W + 0.3   # tails' source bars reach into the tie columns' Metal1 here
TO_TRUNK = T_X - 0.25              # drain bands reach just past the trunk's via column


def below(upper, name):
    """Activ bottom of a row whose gate bar sits ROW_GAP under the upper row's source bar (0.22 from a wide one)."""
    return upper.bottom - ROW_GAP - Mos.GATE[1] - finger(name)


def pair(left, right, y, gate_in=False):
    """Two tank devices mirrored about the axis, the left one as the kit draws it. Drains reach the trunks; the gate
    bars reach the inner side (the crossed gates) or the outer side (gates to the cell's sides)."""
    devices = []
    for name, sign in ((left, -1), (right, 1)):
        w = width(name)
        gate = sign * (G - 0.1 - 0.145) if gate_in else sign * (G + w + 0.45)
        devices.append(Mos(name, sign * (G + w) if sign > 0 else -G - w, y, mirror=sign > 0,
                           gate=[gate], drain=[sign * TO_TRUNK]))
    a, b = devices
    rect("Metal1", a.source_x[1], a.source_y - 0.14, b.source_x[0], a.source_y + 0.14)  # one source bar across the axis
    return a, b


def tail(name, y):
    """A tail centred on the axis: its gate bar reaches IB and its source bar, 0.5 um wide for its current (half of
    up to 0.7 mA each way), both tie columns."""
    return Mos(name, -width(name) / 2, y, gate=[X_IB + 0.145], source=[-TAP_IN, TAP_IN], source_w=0.5)


def to_ib(dev):
    dev.gate_via(X_IB)
    via_at(X_IB, dev.gate_y, "Metal2", "Metal3", 0.4, 0.4)


def inner_jumpers(a, b, inset):
    return [x for d in (a, b) for x in (d.activ.left + inset, d.activ.right - inset)]


# ---- tank devices and their tails, from the top down -------------------------------------------------------------
m1, m2 = pair("XM1", "XM2", 0.0, gate_in=True)
t1 = tail("XM0", below(m1, "XM0"))
m1.jumpers(t1, inner_jumpers(m1, m2, 0.6))
to_ib(t1)
m4, m3 = pair("XM4", "XM3", below(t1, "XM4"))
t2 = tail("XM5", below(m4, "XM5"))
m4.jumpers(t2, inner_jumpers(m4, m3, 0.5))
to_ib(t2)
m7, m6 = pair("XM7", "XM6", below(t2, "XM7"))
m9 = Mos("XM9", -width("XM9") / 2, below(m7, "XM9"), gate=[-width("XM9") / 2 - 0.75, width("XM9") / 2 + 0.75],
         source=[-1.1, 1.1], drain=[-1.1, 1.1])   # bars made symmetric for symmetric jumpers
m7.jumpers(m9, [-0.85, 0, 0.85], w=0.4)
t3 = tail("XM8", below(m9, "XM8"))
m9.jumpers(t3, [-0.85, 0, 0.85], w=0.4)
to_ib(t3)

# gate ports of the injection pairs and the switch, Metal2 out to the sides
for dev, port, side in ((m4, "GSN", -1), (m3, "GSP", 1), (m7, "GAN", -1), (m6, "GAP", 1), (m9, "ACQ", -1)):
    x = dev.gate_x[0] + 0.145 if side < 0 else dev.gate_x[1] - 0.145
    dev.gate_via(x)
    rect("Metal2", x, dev.gate_y - 0.15, side * X_E, dev.gate_y + 0.15)
    label("Metal2", port, side * (X_E - 0.1), dev.gate_y)
# ACQ passes under M7 (P) on its way left; its twin to the right passes under M6 (N) alike
m9.gate_via(m9.gate_x[1] - 0.145)
rect("Metal2", m9.gate_x[1] - 0.145, m9.gate_y - 0.15, X_E, m9.gate_y + 0.15)

# drain bands onto the P and N trunks
for dev, sign in ((m1, -1), (m4, -1), (m7, -1), (m2, 1), (m3, 1), (m6, 1)):
    stack(sign * T_X - 0.15, dev.band_y[0], sign * T_X + 0.15, dev.band_y[1], "Metal2", "Metal3", pads=False)

# cross-coupled gates on Metal2: M1's gate (N) at y_a, M2's gate (P) at y_b
s = G - 0.1
y_a, y_b = m1.gate_y + 0.6, m1.gate_y + 1.6   # 0.7 um apart: less P-N coupling
for dev, sign, yy in ((m1, -1, y_a), (m2, 1, y_b)):
    dev.gate_via(sign * s)
    rect("Metal2", sign * s - 0.15, dev.gate_y, sign * s + 0.15, y_b + 0.15)   # both stubs alike, for balance
    rect("Metal2", sign * s, yy - 0.15, -sign * (T_X + 0.25), yy + 0.15)
    via_at(-sign * T_X, yy, "Metal2", "Metal3", 0.3, 0.3)

# ---- fixed tank caps: CF1 (top P, bottom N) on the left, CF2 (top N, bottom P) its mirror on the right -------
T2_X = 2.8             # the caps' Metal5 plates start this far from the axis
cw = um(DEV["XCF1"][2]["w"])
y_cap = y_b + 0.75     # Metal5 plate bottom
mim1, m5_1, tm1_1 = cmim("XCF1", -T2_X - 0.6 - cw, y_cap + 0.6)
mim2, m5_2, tm1_2 = cmim("XCF2", T2_X + 0.6, y_cap + 0.6)
y_c2, y_c1 = y_cap + 0.7, y_cap + 2.5      # CF1's plate (N) crosses to the N trunk at y_c2, CF2's (P) at y_c1
y_s = tm1_1.top - 0.82                     # the trunks rise to the top plates here
assert y_s - 0.4 - (y_c1 + 0.4) >= 0.25, "CF1/CF2 too small for this cap plan: move the crossings"
for sign, yy in ((1, y_c2), (-1, y_c1)):   # sign: the trunk that the plate reaches
    rect("Metal5", -sign * T2_X, yy - 0.4, sign * (T_X + 0.4), yy + 0.4)
    stack(sign * T_X - 0.4, yy - 0.4, sign * T_X + 0.4, yy + 0.4, "Metal3", "Metal5")
for sign, plate in ((-1, tm1_1), (1, tm1_2)):
    stack(sign * T_X - 0.4, y_s - 0.4, sign * T_X + 0.4, y_s + 0.4, "Metal3", "TopMetal1")
    rect("TopMetal1", sign * (T_X - 0.82), y_s - 0.82, plate.right if sign < 0 else plate.left, y_s + 0.82)
    rect("Metal3", sign * T_X - TRUNK_W / 2, m7.band_y[0], sign * T_X + TRUNK_W / 2, y_s + 0.4)

# ---- VSS rail on its tie strip along the top edge; P and N on TopMetal2 over the caps, out to that edge ---------
y_top = m5_1.top + 0.6
ptap(-X_E + 0.2, y_top, 2 * X_E - 0.4, 1.0)
stack(-X_E, y_top + 0.03, X_E, y_top + 0.97, "Metal1", "Metal2")
label("Metal2", "VSS", 0, y_top + 0.5)
y_cell = y_top + 1.0
for plate, port in ((tm1_1, "P"), (tm1_2, "N")):
    rect("TopMetal2", plate.left - 0.5, plate.bottom - 0.5, plate.right + 0.5, y_cell)
    cuts("TopVia2", 0.9, 1.06, 1.06, plate.left + 0.5, plate.bottom + 0.5, plate.right - 0.5, plate.top - 0.5)
    label("TopMetal2", port, plate.center().x, y_cell - 0.5)

# ---- bias: M3R (left), MNA and MB (right) on one row; RLS under them; MPB and MPA over the VDD rail -------------
b_top = t3.bottom - ROW_GAP
y_b1 = b_top - Mos.GATE[1] - max(finger(n) for n in ("XMB", "XMNA", "XM3R"))
x_mb = X_IB - 1.0 - width("XMB")
mb = Mos("XMB", x_mb, y_b1, gate=[X_IB + 0.15], drain=[X_IB + 0.15], source=[TAP_IN])
mna = Mos("XMNA", x_mb - 0.8 - width("XMNA"), y_b1, gate=[mb.activ.left + 0.5], source=[mb.source_x[0] + 0.1])
rect("Metal1", mb.activ.left, mb.gate_y - 0.12, mb.activ.left + 0.5, mna.gate_y + 0.12)  # MB and MNA gates
via_at(X_IB, mb.gate_y, "Metal1", "Metal3", 0.29, 0.24)
via_at(X_IB, (mb.band_y[0] + mb.band_y[1]) / 2, "Metal2", "Metal3", 0.3, 0.4)
rect("Metal2", X_IB, mb.band_y[0], X_E, mb.band_y[0] + 0.4)
label("Metal2", "IB", X_E - 0.1, mb.band_y[0] + 0.2)
m3r = Mos("XM3R", -X_E + TAP_W + 2.0, y_b1)
x_d = m3r.drains[0].center().x
m3r.gate_via(x_d)
rect("Metal2", x_d - 0.15, m3r.band_y[0], x_d + 0.15, m3r.gate_y)   # diode

# RLS along x under the bias row: VLS at its left end (M3R's source), VSS at its right end (MNA's source)
_, _, p = DEV["XRLS"]
x_r = m3r.sources[0].center().x + 0.28
t_r = pya.DTrans(pya.DTrans.R270, pya.DVector(x_r, m3r.bottom - 0.5))
ends = boxes_of(pcell("rppd", {"w": p["w"], "l": p["l"], "b": int(p.get("b", 0))}, t_r), "Metal1", t_r)
rect("Metal1", ends[0].left, ends[0].top - 0.1, ends[0].right, m3r.source_y)
rect("Metal1", ends[0].left, m3r.bottom, m3r.source_x[1], m3r.bottom + 0.28)
rect("Metal1", ends[1].left, ends[1].top - 0.1, ends[1].right, mna.source_y)
rect("Metal1", ends[1].left, mna.bottom, mna.source_x[0], mna.bottom + 0.28)
r_bottom = min(e.bottom for e in ends) - 0.3

# PMOS mirror, its gate bars joined (VBP), its sources down to the VDD rail
y_p = r_bottom - 0.6 - Mos.GATE[1] - finger("XMPA")
mpb = Mos("XMPB", m3r.activ.left, y_p)
x_na = mna.drains[0].center().x
mpa = Mos("XMPA", mpb.activ.right + 0.9, y_p, gate=[mpb.activ.right, x_na + 0.15])
y_vdd = mpb.bottom - 0.8
for d in (mpa, mpb):
    rect("Metal1", d.source_x[0], y_vdd + 0.5, d.source_x[1], d.bottom + 0.1)
x_pa = mpa.drains[-1].center().x
mpa.gate_via(x_pa)
rect("Metal2", x_pa - 0.15, mpa.band_y[0], x_pa + 0.15, mpa.gate_y)  # diode
mpa.gate_via(x_na)
rect("Metal2", x_na - 0.15, mpa.gate_y, x_na + 0.15, mna.band_y[1])  # VBP from MNA's drain
# VBI: MPB's drain up to M3R's, out to the left edge (and to CBI below)
x_pb = mpb.drains[0].center().x
rect("Metal2", min(x_pb, x_d) - 0.15, mpb.band_y[0], max(x_pb, x_d) + 0.15, m3r.band_y[1])
rect("Metal2", -X_E, m3r.band_y[0], x_pb + 0.15, m3r.band_y[0] + 0.4)
label("Metal2", "VBI", -X_E + 0.1, m3r.band_y[0] + 0.2)

# VDD rail on its well tie
pcell("ntap1", {"w": f"{2 * X_E - 0.8:g}u", "l": "1u"}, pya.DTrans(pya.DVector(-X_E + 0.4, y_vdd)))
nwell_top = mpb.top + 0.31
rect("NWell", -X_E + 0.16, y_vdd - 0.24, X_E - 0.16, nwell_top)
stack(-X_E, y_vdd + 0.03, X_E, y_vdd + 0.97, "Metal1", "Metal2")
label("Metal2", "VDD", 0, y_vdd + 0.5)
y_floor = y_vdd - 0.24

# substrate-tie columns at both sides, from above the well to the top rail
tap_bottom = nwell_top + 0.6
for x in (-X_E + 0.2, X_E - 0.2 - TAP_W):
    ptap(x, tap_bottom, TAP_W, y_top - 0.6 - tap_bottom)
    rect("Metal1", x + 0.08, y_top - 0.7, x + TAP_W - 0.08, y_top + 0.5)
    rect("Metal1", x - 0.2 if x < 0 else x, tap_bottom, x + TAP_W if x < 0 else x + TAP_W + 0.2, y_top + 0.5)

# ---- bias decoupling caps over the bias rows: CBI (VBI) on the left, CIB (IB) on the right -------------------------
plate_bottom = y_floor               # the plates reach up over M8's source bar, where they meet VSS
ib_low = mb.band_y[0]
for name, sign in (("XCBI", -1), ("XCIB", 1)):
    w, l = um(DEV[name][2]["w"]), um(DEV[name][2]["l"])
    edge = X_IB - 0.31 - 0.25 - 0.6     # MIM edge by the IB (VBI) stack
    mim, m5, tm1 = cmim(name, edge - w if sign > 0 else -edge, plate_bottom + 0.6)
    assert m5.top > t3.source_y + 0.3, "the bias caps' plates must reach M8's source bar"
    yc = tm1.center().y
    stack(sign * X_IB - 0.31, yc - 0.31, sign * X_IB + 0.31, yc + 0.31, "Metal3" if sign > 0 else "Metal2", "TopMetal1")
    rect("TopMetal1", tm1.right if sign > 0 else tm1.left, yc - 0.82, sign * X_IB, yc + 0.82)
    n = int((m5.width() - 1.2) / 2.0) + 1
    for i in range(n):
        x = m5.left + 0.6 + i * (m5.width() - 1.2) / max(1, n - 1)
        stack(x - 0.2, t3.source_y - 0.14, x + 0.2, t3.source_y + 0.14, "Metal1", "Metal5")
    if sign < 0:
        rect("Metal2", -X_IB - 0.15, yc, -X_IB + 0.15, m3r.band_y[0] + 0.4)   # VBI down to CBI
    else:
        ib_low = min(ib_low, yc - 0.31)
rect("Metal3", X_IB - 0.25, ib_low, X_IB + 0.25, t1.gate_y + 0.2)   # IB down the right side

# ---- cell origin at the lower left ---------------------------------------------------------------------------------
core.transform(pya.DTrans(pya.DVector(X_E, -y_floor)))
ly.write(OUT)
box = core.dbbox()
assert abs(box.left) < 1e-6 and abs(box.bottom) < 1e-6 and abs(box.width() - 2 * X_E) < 1e-6, box
print(f"osc_core: {box.width():.2f} x {box.height():.2f} um, written to {OUT}")
