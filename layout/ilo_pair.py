# ilo_pair layout: the drawn core, both oscillators and both banks, IHP SG13G2.
#
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/ilo_pair.py
#       [-rd core=build/layout/osc_core.gds] [-rd bank=build/layout/cap_bank.gds]
#       [-rd out=build/layout/ilo_pair.gds] [-rd png=doc/ilo_pair_layout.png] [-rd core_png=doc/osc_core_layout.png]
#
# The two blocks are drawn by layout/osc_core.py and layout/cap_bank.py; this script places them and
# wires the level above, as netlist/ilo_pair.spice has it. Plan (um; x = 0 is the axis between the tanks):
#   y > 0        the trim bank (centre x = -X_C) and the detector's dummy bank, its mirror image (x = +X_C),
#                foot at y = 0; a grounded Metal5 strip on the axis between them
#   0 > y > -Y_CH  the channel: tank straps on TopMetal2 from each bank's leads straight down onto its core's
#                pads, the trim code lines (Metal2) out to the left edge, the dummy bank's code tied on Metal2
#                to its own rails (code 32 with the half and quarter cells on), VSS down on Metal4
#   y < -Y_CH    the reference core under the trim bank, the detector core mirrored under the dummy bank, GAP
#                apart; their inner ports (injection gates GSP, GAP and the mirror input IB) run down the gap on
#                Metal3 to the bottom edge with a VSS line between the two cores' lines; their outer ports at
#                the sides; ACQ joined round the bottom on Metal4; VDD brought round each core's outer side
# Every port of ilo_pair is labelled in this top cell; the blocks' own labels are removed.
import os

import pya

CORE = globals().get("core", "build/layout/osc_core.gds")
BANK = globals().get("bank", "build/layout/cap_bank.gds")
OUT = globals().get("out", "build/layout/ilo_pair.gds")
PNG = globals().get("png")
CORE_PNG = globals().get("core_png")

X_C = 21.0     # each bank's and each core's centre from the axis: cores 36 um wide, GAP apart
Y_CH = 9.0     # channel between the banks' foot and the cores' top edge
LINE_W = 0.3   # channel and gap lines
METAL = {8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5", 126: "TopMetal1", 134: "TopMetal2"}
LAYER = {"Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
         "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}
STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUT = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("ilo_pair")


def load(path, name):
    """Copy a block's cell tree into this layout; return it and its ports {text: (metal, x, y)}, its labels removed."""
    src = pya.Layout()
    src.read(path)
    cell = src.cell(name)
    ports = {}
    for li in src.layer_indexes():
        info = src.get_info(li)
        for s in cell.shapes(li).each():
            if s.is_text() and info.layer in METAL:
                ports[s.text_string] = (METAL[info.layer], s.text_dpos.x, s.text_dpos.y)
    new = ly.create_cell(name)
    new.copy_tree(cell)
    for c in [new] + [ly.cell(i) for i in new.called_cells()]:
        for li in ly.layer_indexes():
            texts = [s for s in c.shapes(li).each() if s.is_text()]
            for s in texts:
                c.shapes(li).erase(s)
    return new, ports


def rect(layer, x1, y1, x2, y2):
    top.shapes(ly.layer(*LAYER[layer])).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(metal, text, x, y):
    n = LAYER[metal][0]
    top.shapes(ly.layer(n, 25)).insert(pya.DText(text, pya.DTrans(x, y)))


def hline(metal, x1, x2, y, w=LINE_W):
    rect(metal, x1, y - w / 2, x2, y + w / 2)


def vline(metal, x, y1, y2, w=LINE_W):
    rect(metal, x - w / 2, y1, x + w / 2, y2)


def via(x, y, lo, hi, pad=0.4):
    """Cuts from metal lo up to metal hi at (x, y): one 0.19 um cut a level, 0.4 um square pads (Mn.d's area)."""
    i, j = STACK.index(lo), STACK.index(hi)
    for k in range(i, j + 1):
        rect(STACK[k], x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
    for k in range(i, j):
        rect(CUT[STACK[k]], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def place(cell, trans):
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))


def at(trans, port, ports):
    p = trans * pya.DPoint(ports[port][1], ports[port][2])
    return p.x, p.y


core, core_ports = load(CORE, "osc_core")
bank, bank_ports = load(BANK, "cap_bank")
cb = core.dbbox()
H_CORE, W_CORE = cb.height(), cb.width()
GAP = 2 * X_C - W_CORE
Y_CORE = -Y_CH - H_CORE          # the cores' bottom edge
Y_BOT = Y_CORE - 4.0             # the cell's bottom edge: ACQ and the gap lines' ends

# ---- blocks: R (reference, trim bank) on the left, D (detector, dummy bank) its mirror image ------------------------
T = {"R": {"bank": pya.DTrans(pya.DVector(-X_C, 0)),
           "core": pya.DTrans(pya.DVector(-X_C - W_CORE / 2, Y_CORE))},
     "D": {"bank": pya.DTrans(pya.DTrans.M90, pya.DVector(X_C, 0)),
           "core": pya.DTrans(pya.DTrans.M90, pya.DVector(X_C + W_CORE / 2, Y_CORE))}}
for side in "RD":
    place(bank, T[side]["bank"])
    place(core, T[side]["core"])
OUTER = {"R": -1, "D": 1}        # the side of the cell each oscillator's outer edge faces

# the banks' inner nets keep the schematic's names (xbr/SP5a written flat as xbr_SP5a): blocks a and b
# of a bit are alike, so the match alone can't name them, and the device-voltage bench probes them
BANK_PORTS = ("P", "N", "VDD", "VSS", "HALF", "QUARTER") + tuple(f"B{k}" for k in range(6))
for side in "RD":
    for text, (metal, x, y) in bank_ports.items():
        if text not in BANK_PORTS:
            p = T[side]["bank"] * pya.DPoint(x, y)
            label(metal, f"xb{side.lower()}_{text}", p.x, p.y)

# ---- tank straps: each bank's TopMetal2 lead straight down onto its core's pad ---------------------------------------
for side in "RD":
    for port in "PN":
        xb, _ = at(T[side]["bank"], port, bank_ports)
        rect("TopMetal2", xb - 1.0, 0.0, xb + 1.0, -Y_CH - 0.5)
        label("TopMetal2", f"T{side}{port}", xb, -Y_CH / 2)

# ---- VSS: each bank's Metal4 rails down to its core's top rail; the rails joined across the gap; the axis strip ----
y_vss = -Y_CH - 0.5              # the cores' VSS rail (Metal1 and Metal2, 1 um along the top edge)
for side in "RD":
    for s in (-1, 1):
        xr = T[side]["bank"] * pya.DPoint(s * 3.55, 0)
        vline("Metal4", xr.x, 0.0, y_vss, 0.8)
        via(xr.x, y_vss, "Metal2", "Metal4", 0.6)
hline("Metal2", -X_C + W_CORE / 2 - 0.2, X_C - W_CORE / 2 + 0.2, y_vss, 0.9)
ys_top = bank.dbbox().top
vline("Metal5", 0.0, ys_top, y_vss, 1.0)
via(0.0, y_vss, "Metal2", "Metal5", 0.6)
label("Metal2", "VSS", 0.0, y_vss)

# ---- the trim code: each gate resistor's pad down to its own Metal2 line, out to the left edge ----------------------
codes = sorted((p for p in BANK_PORTS if p.startswith("B") or p in ("HALF", "QUARTER")),
               key=lambda p: bank_ports[p][1])
x_left = -X_C - W_CORE / 2
for k, port in enumerate(codes):
    x, y = at(T["R"]["bank"], port, bank_ports)
    yl = -1.0 - 0.8 * k
    vline("Metal1", x, y + 0.1, yl - 0.2, 0.3)
    via(x, yl, "Metal1", "Metal2", 0.4)
    hline("Metal2", x_left, x, yl)
    label("Metal2", port, x_left + 0.2, yl)

# ---- the dummy bank's code: code 32, half and quarter on, the reset state of the trim bank ---------------------------
TIE = {"B0": "VSS", "B1": "VSS", "B2": "VSS", "B3": "VSS", "B4": "VSS", "B5": "VDD", "HALF": "VDD", "QUARTER": "VDD"}
y_tie = {"VSS": -1.5, "VDD": -2.5}
xs = [at(T["D"]["bank"], p, bank_ports)[0] for p in codes]
for net, yl in y_tie.items():
    rail = 3.55 if net == "VSS" else 6.1
    ends = [T["D"]["bank"] * pya.DPoint(s * rail, 0) for s in (-1, 1)]
    x1, x2 = min(xs + [e.x for e in ends]), max(xs + [e.x for e in ends])
    hline("Metal2", x1 - 0.2, x2 + 0.2, yl, 0.4)
    for e in ends:
        vline("Metal4", e.x, 0.0, yl, 0.8)
        via(e.x, yl, "Metal2", "Metal4", 0.6)
for port, x in zip(codes, xs):
    _, y = at(T["D"]["bank"], port, bank_ports)
    yl = y_tie[TIE[port]]
    vline("Metal1", x, y + 0.1, yl - 0.2, 0.3)
    via(x, yl, "Metal1", "Metal2", 0.4)

# ---- VDD: each bank's outer Metal4 rail across the channel and down its core's outer side onto the core's rail -------
y_vdd_core = Y_CORE + 0.74
for side in "RD":
    o = OUTER[side]
    xr = (T[side]["bank"] * pya.DPoint(-6.1, 0)).x      # the P column's VDD rail, outer for both
    x_out = o * (X_C + W_CORE / 2 + 2.5)
    y_j = -Y_CH + 1.0
    vline("Metal4", xr, 0.0, y_j - 0.4, 0.8)
    hline("Metal4", xr, x_out, y_j, 0.8)
    vline("Metal4", x_out, y_j, y_vdd_core, 0.8)
    hline("Metal4", x_out, o * (X_C + W_CORE / 2 - 0.5), y_vdd_core, 0.8)
    via(o * (X_C + W_CORE / 2 - 0.5), y_vdd_core, "Metal2", "Metal4", 0.6)
hline("Metal2", -X_C + W_CORE / 2 - 0.2, X_C - W_CORE / 2 + 0.2, y_vdd_core, 0.9)
label("Metal4", "VDD", -(X_C + W_CORE / 2 + 2.5), (y_vdd_core - Y_CH) / 2)

# ---- ports of each core: outer ones labelled at its edge; inner ones down the gap; ACQ round the bottom ------------
NAME = {"GSP": "G{}SP", "GSN": "G{}SN", "GAP": "G{}AP", "GAN": "G{}AN", "VBI": "VB{}", "IB": "IB{}"}
x_in = {"GSP": 2.4, "GAP": 1.8, "IB": 1.2}      # gap lines, from the axis
y_acq = Y_CORE - 2.0
for side in "RD":
    o = OUTER[side]
    for port in ("GSN", "GAN", "VBI"):
        x, y = at(T[side]["core"], port, core_ports)
        label("Metal2", NAME[port].format(side), x, y)
    for port, xg in x_in.items():
        x, y = at(T[side]["core"], port, core_ports)
        xl = o * xg
        hline("Metal2", x + o * 0.2, xl, y, 0.3)
        via(xl, y, "Metal2", "Metal3", 0.4)
        vline("Metal3", xl, y, Y_BOT)
        label("Metal3", NAME[port].format(side), xl, Y_BOT + 0.3)
    x, y = at(T[side]["core"], "ACQ", core_ports)
    x_a = x + o * 1.0
    hline("Metal2", x - o * 0.2, x_a, y, 0.3)
    via(x_a, y, "Metal2", "Metal3", 0.4)
    vline("Metal3", x_a, y, y_acq)
    via(x_a, y_acq, "Metal3", "Metal4", 0.4)
    if side == "R":
        label("Metal2", "ACQ", x, y)
xa = abs(at(T["R"]["core"], "ACQ", core_ports)[0]) + 1.0
hline("Metal4", -xa, xa, y_acq, 0.4)
# a VSS line between the two cores' gap lines, from the axis strip's stack on the joined top rails to the bottom edge
vline("Metal3", 0.0, y_vss, Y_BOT)



def picture(gds, png, width, height):
    """A PNG of a GDS file's top cell, every level shown, in the kit's colours."""
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(pya.Technology.technology_by_name("sg13g2").eff_layer_properties_file())
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
ly.write(OUT)
if PNG:
    picture(OUT, PNG, 600, 1000)
if CORE_PNG:
    picture(CORE, CORE_PNG, 720, 830)
bb = top.dbbox()
print(f"ilo_pair: {bb.width():.2f} x {bb.height():.2f} um, gap {GAP:.2f} um, written to {OUT}")
