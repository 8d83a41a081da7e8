"""Layout of cap_bank, the 6-bit switched-MIM trim bank (KLayout cell `cap_bank`).

Run from the repository root:
    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/cap_bank.py
It writes build/layout/cap_bank.gds.

The plan is layout/floorplan.py's: two columns, P (left) and N (right), mirror images about
the device strip between them (x = 0). Each column, from the foot (y small, where the tank
lines leave on TopMetal2) up: dummy, 5a .. 1a, H, 0, Q, 1b .. 5b, dummy. A block's units share
one Metal5 plate, the switch node: Cu (top plate under the tank line, inner side) and Cx (top
plate under the VSS line, outer side). Grounded Metal5 strips lie between blocks; the gate
resistors sit below the foot dummy row, in the device strip.

Device strip, one side (P, x < 0), outside in:
    ntap | MUP (PMOS, in one NWell along the column) | MCP under MDP (NMOS) with a ptap below | MS
Metal2 carries the switch-node run at the block's centre and each block's gate bus above its
devices; Metal3 the eight gate lines along the strip's centre; Metal4 the VDD and VSS rails;
Metal5 the grounded strips, which also join the VSS rails across the strip.

Geometry comes from layout/floorplan.py, every device size from build/xschem/cap_bank.spice
by instance name (make build/xschem/cap_bank.spice writes it).
"""
import os
import sys

import pya

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, 'layout'))
import floorplan as fp  # noqa: E402

NETLIST = os.path.join(ROOT, 'build/xschem/cap_bank.spice')
OUT = os.path.join(ROOT, 'build/layout/cap_bank.gds')

# ---------------------------------------------------------------- netlist


def read_netlist(path):
    """Instances of the subcircuit by name (without the X): (nodes, model, params)."""
    lines = []
    for raw in open(path):
        raw = raw.rstrip('\n')
        if raw.startswith('+') and lines:
            lines[-1] += ' ' + raw[1:]
        else:
            lines.append(raw)
    devs = {}
    for ln in lines:
        tok = ln.split()
        if not tok or not tok[0].upper().startswith('X'):
            continue
        params = dict(t.split('=', 1) for t in tok if '=' in t)
        words = [t for t in tok[1:] if '=' not in t]
        model = words[-1]
        if model == 'cparasitic':       # wire-load estimates, not devices
            continue
        devs[tok[0][1:]] = (words[:-1], model, params)
    return devs


def um(s):
    """'2.4u' -> 2.4"""
    s = s.strip()
    return float(s[:-1]) if s.endswith('u') else float(s) * 1e6


DEV = read_netlist(NETLIST)


def size(name):
    p = DEV[name][2]
    return um(p['w']), um(p['l']), int(p.get('ng', 1))


# ---------------------------------------------------------------- layout basics

ly = pya.Layout()
ly.technology_name = 'sg13g2'
ly.dbu = 0.001
L = {name: ly.layer(n, d) for name, (n, d) in {
    'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'Metal1': (8, 0), 'Metal2': (10, 0),
    'Via1': (19, 0), 'Via2': (29, 0), 'Metal3': (30, 0), 'NWell': (31, 0), 'Via3': (49, 0),
    'Metal4': (50, 0), 'Via4': (66, 0), 'Metal5': (67, 0), 'TopVia1': (125, 0), 'TopMetal1': (126, 0),
    'TopVia2': (133, 0), 'TopMetal2': (134, 0)}.items()}
TEXT = {'Metal1': (8, 25), 'Metal2': (10, 25), 'Metal3': (30, 25), 'Metal4': (50, 25), 'Metal5': (67, 25),
        'TopMetal2': (134, 25)}

_pcells = {}


def pcell(name, **params):
    """One variant of a kit PCell per parameter set."""
    key = (name, tuple(sorted(params.items())))
    if key not in _pcells:
        _pcells[key] = ly.create_cell(name, 'SG13_dev', params)
    return _pcells[key]


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(L[layer]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def place(cell, child, trans):
    cell.insert(pya.DCellInstArray(child.cell_index(), trans))


METALS = ['Metal1', 'Metal2', 'Metal3', 'Metal4', 'Metal5']


def via_stack(cell, bottom, top, x, y, nx=1, ny=1, pad=(0.3, 0.5)):
    """The kit's via stack centred at (x, y), with pads of Mn.d's area on the layers between."""
    place(cell, pcell('via_stack', b_layer=bottom, t_layer=top, vn_columns=nx, vn_rows=ny),
          pya.DTrans(x, y))
    for m in METALS[METALS.index(bottom) + 1:METALS.index(top)]:
        box(cell, m, x - pad[0] / 2, y - pad[1] / 2, x + pad[0] / 2, y + pad[1] / 2)


def label(cell, layer, text, x, y):
    n, d = TEXT[layer]
    cell.shapes(ly.layer(n, d)).insert(pya.DText(text, pya.DTrans(x, y)))
    cell.shapes(L[layer]).insert(pya.DText(text, pya.DTrans(x, y)))


def shapes_of(cell, layer):
    r = pya.Region(cell.begin_shapes_rec(L[layer]))
    r.merge()
    return sorted((b.to_dtype(ly.dbu) for b in (p.bbox() for p in r.each())), key=lambda b: b.left)


# ---------------------------------------------------------------- strapped MOS

BAR = (0.4, 0.7)        # S/D strap bars this far outside the Activ (PCell y), both sides
PBAR = (0.075, 0.275)   # poly bar joining the fingers, outside the Activ (Gat.d 0.07)
PAD = 0.175             # gate pad centre outside the Activ (centre of the poly bar)


class Mos:
    """A kit nmos/pmos with its fingers joined by a poly bar and strapped.

    PCell frame: fingers along x, width along y, Activ from y = 0 to y = h. Sources (even
    stripes) run down across the poly bar to a Metal1 bar below; drains (odd stripes) up to a
    bar above. The gate contact sits on the poly bar beyond the last ('hi') or the first ('lo')
    stripe (0.5 um clear of a 'hi' end, 0.18 um of a 'lo' one); `both` adds a second poly bar and gate pad on the drain side,
    for a switch that is symmetric about its centre line.
    """

    def __init__(self, kind, w, l, ng, pad_end='hi', both=False, gap=None):
        self.kind, self.ng = kind, ng
        dev = pcell(kind, w=f'{w:g}u', l=f'{l:g}u', ng=ng)
        self.cell = ly.create_cell(f'{kind}_{w:g}_{l:g}_{ng}_{pad_end}{"_b" if both else ""}')
        c = self.cell
        place(c, dev, pya.DTrans())
        act = pya.Region(dev.begin_shapes_rec(L['Activ'])).bbox().to_dtype(ly.dbu)
        self.h = h = act.top
        stripes = shapes_of(dev, 'Metal1')
        polys = shapes_of(dev, 'GatPoly')
        assert len(stripes) == ng + 1 and len(polys) == ng, (kind, w, l, ng)
        self.stripes = stripes
        # gate pad x
        if gap is None:        # a 'hi' pad clears the switch-node run at the middle drain stripe
            gap = 0.5 if pad_end == 'hi' else 0.18
        if pad_end == 'hi':
            xg = stripes[-1].right + gap + 0.17
            px0, px1 = polys[0].left, xg + 0.18
        else:
            xg = stripes[0].left - gap - 0.17
            px0, px1 = xg - 0.18, polys[-1].right
        self.xg = xg
        sides = [(-1, 0.0)] + ([(1, h)] if both else [])
        self.pads = []
        for sgn, edge in sides:
            yb0, yb1 = edge + sgn * PBAR[0], edge + sgn * PBAR[1]
            box(c, 'GatPoly', px0, yb0, px1, yb1)
            yc = edge + sgn * PAD
            box(c, 'GatPoly', xg - 0.18, yc - 0.18, xg + 0.18, yc + 0.18)
            box(c, 'Cont', xg - 0.08, yc - 0.08, xg + 0.08, yc + 0.08)
            box(c, 'Metal1', xg - 0.17, yc - 0.17, xg + 0.17, yc + 0.17)
            box(c, 'Via1', xg - 0.095, yc - 0.095, xg + 0.095, yc + 0.095)
            box(c, 'Metal2', xg - 0.145, yc - 0.145, xg + 0.145, yc + 0.145)
            self.pads.append((xg, yc))
        # straps
        ys0, ys1 = -BAR[1], -BAR[0]
        yd0, yd1 = h + BAR[0], h + BAR[1]
        src = stripes[0::2]
        drn = stripes[1::2]
        for s in src:
            box(c, 'Metal1', s.left, (ys0 + ys1) / 2, s.right, s.bottom + 0.01)
        for s in drn:
            box(c, 'Metal1', s.left, s.top - 0.01, s.right, (yd0 + yd1) / 2)
        self.sbar = pya.DBox(src[0].left, ys0, src[-1].right, ys1)
        self.dbar = pya.DBox(drn[0].left, yd0, drn[-1].right, yd1)
        box(c, 'Metal1', self.sbar.left, self.sbar.bottom, self.sbar.right, self.sbar.top)
        box(c, 'Metal1', self.dbar.left, self.dbar.bottom, self.dbar.right, self.dbar.top)
        self.act = act

    def mid_drain_x(self):
        """PCell x of the drain stripe nearest the middle (the switch-node via goes there)."""
        drn = self.stripes[1::2]
        return drn[(len(drn) - 1) // 2].center().x


def rot(mirror, dx, dy):
    """R90: PCell x -> y, PCell y -> -x; mirrored (M45): PCell y -> +x."""
    return pya.DTrans(pya.DTrans.M45 if mirror else pya.DTrans.R90, pya.DVector(dx, dy))


# ---------------------------------------------------------------- geometry

WIDTH, PITCH, OFFSET_PITCH = fp.unit_cell()
DEV_W = fp.DEV_W
X_IN = DEV_W / 2                        # plate inner edge, |x|
X_OUT = X_IN + WIDTH                    # plate outer edge
X_CX = X_OUT - fp.M5_ENC_MIM - fp.CX_W_MAX / 2
X_CU = X_IN + fp.M5_ENC_MIM + fp.CU[0] / 2
TANK = (X_CU - fp.TM1_W / 2, X_CU + fp.TM1_W / 2)
VSS_L = (X_CX - fp.VSS_W / 2, X_CX + fp.VSS_W / 2)
ROW_ENC = fp.M5_ENC_MIM + fp.ROW_MIM_L / 2     # plate end to the first row's centre

# device strip, P side (x < 0), |x| of the columns
XP = 4.75           # MUP Activ inner edge: its drain-bar landing 0.25 um (Mn.b) from the VSS via stack
XN = 2.8            # MCP/MDP Activ inner edge: their MP bar 0.7 um clear of the switch's drain bar
NTAP_X = (6.6, 5.6)     # 1 um wide (the ntap1's nBuLay meets NBL.a), Metal1 onto MUP's source bar
NW_X = (6.9, 3.9)       # one NWell along the column; 0.31 um (NW.d) short of the NMOS Activ
PTAP_X = (3.6, 2.6)     # 0.3 um from the NWell (NW.f 0.24), one a block (LU.b 20 um)
VDD_RAIL = (6.5, 5.7)   # Metal4 over the ntaps
VSS_RAIL = (3.95, 3.15)  # Metal4 over MDP's source bars and the ptaps
X_VDD = 6.1
X_PLATE_VIA = X_IN + 0.3    # plate's via stack, clear of the Cu's MIM (0.3 um inside the plate edge)
RUN_W = fp.RUN_W
GATE_X = [-1.75, -1.25, -0.75, -0.25, 0.25, 0.75, 1.25, 1.75]   # Metal3 gate lines
GATE_W = 0.26
LINE_OF = {'5': 0, '3': 1, '1': 2, 'H': 3, 'Q': 4, '2': 5, '0': 6, '4': 7}

Y_FOOT = 32.5       # the foot dummy row's plate starts here; the gate resistors (30.78 um at most) lie below


def block_layout():
    """Each block's plate span and centre along the column, and the boundary strips."""
    rows = []
    y = Y_FOOT + PITCH + 2 * fp.M5_ENC_MIM - fp.MIM_SPACE      # past the foot dummy plate
    dummy = (Y_FOOT, y)
    y += fp.BOUND_GAP
    strips = []
    bl = fp.blocks()
    for i, (name, bit, n) in enumerate(bl):
        slot = fp.plate_len(bit, n, PITCH, OFFSET_PITCH)
        rows.append((name, bit, n, y, y + slot))
        y += slot
        if i < len(bl) - 1:
            strips.append((y + fp.BOUND_GAP, y + fp.BOUND_GAP + fp.BOUND_STRIP))
            y += 2 * fp.BOUND_GAP + fp.BOUND_STRIP
    y += fp.BOUND_GAP
    top_dummy = (y, y + dummy[1] - dummy[0])
    return dummy, rows, strips, top_dummy


# ---------------------------------------------------------------- cells

top = ly.create_cell('cap_bank')
CX = {}
for name, (nodes, model, p) in DEV.items():
    if name.startswith('CXP') and name.endswith('_0'):
        CX[name[3:-2]] = (um(p['w']), um(p['l']))
CU_W, CU_L = um(DEV['CUP0_0'][2]['w']), um(DEV['CUP0_0'][2]['l'])


def cmim(w, l):
    return pcell('cmim', w=f'{w:g}u', l=f'{l:g}u')


def column_half(cell, name, bit, n, y0, y1, ms_bar_x):
    """One side's share of a block, drawn as the P side (x < 0): plate, MIMs, run, pulls."""
    offset = bit in fp.OFFSET
    yc = (y0 + y1) / 2
    cxw, cxl = CX[name]
    # plate and MIMs
    if offset:
        lcx = max(cxl, CU_L) + 2 * fp.M5_ENC_MIM
        lcu = fp.plate_len('0', 1, PITCH, OFFSET_PITCH)
        box(cell, 'Metal5', -X_OUT, yc - lcx / 2, -X_CX + fp.CX_W_MAX / 2 + fp.M5_ENC_MIM, yc + lcx / 2)
        box(cell, 'Metal5', -X_OUT, yc - lcu / 2, -X_IN, yc + lcu / 2)
        centres = [yc]
    else:
        box(cell, 'Metal5', -X_OUT, y0, -X_IN, y1)
        centres = [y0 + ROW_ENC + PITCH * i for i in range(n)]
    for r in centres:
        place(cell, cmim(CU_W, CU_L), pya.DTrans(-X_CU - CU_W / 2, r - CU_L / 2))
        place(cell, cmim(cxw, cxl), pya.DTrans(-X_CX - cxw / 2, r - cxl / 2))
    # switch-node run: via stack on the plate, Metal2 to the switch's drain bar
    via_stack(cell, 'Metal2', 'Metal5', -X_PLATE_VIA, yc, 1, 2, pad=(0.3, 0.7))
    box(cell, 'Metal2', -X_PLATE_VIA - 0.145, yc - RUN_W / 2, ms_bar_x, yc + RUN_W / 2)

    pu_w, pu_l, pu_ng = size(f'MUP{name}')
    pd_w, pd_l, pd_ng = size(f'MDP{name}')
    pc_w, pc_l, pc_ng = size(f'MCP{name}')
    pads = []

    def land(xb, y):
        """Metal1 landing and via on a drain bar at the run."""
        box(cell, 'Metal1', xb - 0.15, y - 0.35, xb + 0.15, y + 0.35)
        box(cell, 'Metal2', xb - 0.15, y - 0.35, xb + 0.15, y + 0.35)
        for dy in (-0.205, 0.205):
            box(cell, 'Via1', xb - 0.095, y + dy - 0.095, xb + 0.095, y + dy + 0.095)

    # MUP: PMOS, mirrored (drain bar inner, source bar and gate outer)
    mup = Mos('pmos', pu_w, pu_l, pu_ng, 'hi')
    t = rot(True, -XP - mup.h, yc - mup.mid_drain_x())
    place(cell, mup.cell, t)
    db = t * mup.dbar
    land(db.center().x, yc)
    pads += [t * pya.DPoint(*p) for p in mup.pads]
    act = t * mup.act
    sb_mup = t * mup.sbar

    # MCP: NMOS at the run, gate pad below (to VDD)
    mcp = Mos('nmos', pc_w, pc_l, pc_ng, 'lo')
    t = rot(False, -XN, yc - mcp.mid_drain_x())
    place(cell, mcp.cell, t)
    db = t * mcp.dbar
    land(db.center().x, yc)
    mcp_act = t * mcp.act
    mcp_src = t * mcp.sbar
    gp = t * pya.DPoint(*mcp.pads[0])
    # ntap beside the pull-up, Metal1 joined to its source bar; one via stack to the VDD rail
    # takes the ntap, the pull-up's source and, by a Metal2 jog, the cascode's gate
    nt0 = min(act.bottom, gp.y - 0.35)
    ntl = round(max(act.top, gp.y + 0.35) - nt0, 3)
    place(cell, pcell('ntap1', w='1u', l=f'{ntl:g}u'), pya.DTrans(-NTAP_X[0], nt0))
    box(cell, 'Metal1', -NTAP_X[0] + 0.08, sb_mup.bottom, sb_mup.right, sb_mup.top)
    nw = (min(act.bottom, nt0) - 0.31, max(act.top, nt0 + ntl) + 0.31)
    box(cell, 'Metal2', -X_VDD - 0.145, gp.y - 0.145, gp.x + 0.145, gp.y + 0.145)
    via_stack(cell, 'Metal1', 'Metal4', -X_VDD, gp.y)
    # ptap below
    yp = gp.y - 0.55
    place(cell, pcell('ptap1', w='1u', l='0.3u'), pya.DTrans(-PTAP_X[0], yp - 0.15))
    xpt = -(VSS_RAIL[1] + 0.2)
    via_stack(cell, 'Metal1', 'Metal4', xpt, yp, pad=(0.5, 0.3))

    # MDP: NMOS above the cascode, mirrored so its drain bar continues the cascode's source bar
    mdp = Mos('nmos', pd_w, pd_l, pd_ng, 'hi', gap=0.18)
    # clear of the cascode's Activ, and its VSS via stack clear of the run's landing
    ybase = max(mcp_act.top + 0.25, yc + 0.35 + 0.21 + 0.25 - (mdp.sbar.center().x - mdp.act.left))
    t = rot(True, -XN - mdp.h, ybase - mdp.act.left)
    place(cell, mdp.cell, t)
    mdp_drn = t * mdp.dbar
    box(cell, 'Metal1', mcp_src.left, mcp_src.bottom, mcp_src.right, mdp_drn.top)
    sb = t * mdp.sbar
    via_stack(cell, 'Metal1', 'Metal4', sb.center().x, sb.center().y, pad=(0.29, 0.5))
    pads += [t * pya.DPoint(*p) for p in mdp.pads]
    top_y = (t * mdp.act).top
    low_y = yp - 0.3
    return pads, nw, (low_y, max(top_y, act.top)), mcp_src.center()


def build():
    dummy, rows, strips, top_dummy = block_layout()
    y_top = top_dummy[1]
    # ---- NWell along each column's PMOS strip
    nw_lo, nw_hi = 1e9, -1e9
    line_end = {}
    blocks_geo = []
    for name, bit, n, y0, y1 in rows:
        yc = (y0 + y1) / 2
        half = ly.create_cell(f'half_{name}')
        sw_w, sw_l, sw_ng = size(f'MS{name}')
        ms = Mos('nmos', sw_w, sw_l, sw_ng, 'hi', both=True)
        t_ms = rot(False, ms.h / 2, yc - ms.mid_drain_x())
        ms_d = t_ms * ms.dbar
        pads, nw, span, mp = column_half(half, name, bit, n, y0, y1, ms_d.right)
        nw_lo, nw_hi = min(nw_lo, nw[0]), max(nw_hi, nw[1])
        place(top, half, pya.DTrans())
        place(top, half, pya.DTrans(pya.DTrans.M90, pya.DVector(0, 0)))
        # the block's inner nets named as in the schematic, so the extraction keeps the names of
        # blocks a and b, which are alike and which LVS alone can't tell apart
        for s, side in ((-1, 'P'), (1, 'N')):
            label(top, 'Metal5', f'S{side}{name}', s * (X_IN + X_OUT) / 2, yc)
            label(top, 'Metal1', f'M{side}{name}', s * -mp.x, mp.y)
        # switch, symmetric about x = 0: drain (SP) left, source (SN) right
        place(top, ms.cell, t_ms)
        for b in (ms_d, t_ms * ms.sbar):
            xb = b.center().x
            box(top, 'Metal1', b.left, min(b.bottom, yc - 0.35), b.right, max(b.top, yc + 0.35))
            box(top, 'Metal2', b.left, yc - 0.35, b.right, yc + 0.35)
            for dy in (-0.205, 0.205):
                box(top, 'Via1', xb - 0.095, yc + dy - 0.095, xb + 0.095, yc + dy + 0.095)
        ms_pads = [t_ms * pya.DPoint(*p) for p in ms.pads]
        allp = pads + [pya.DPoint(-p.x, p.y) for p in pads] + ms_pads
        ybus = max(p.y for p in allp)
        xs = [p.x for p in allp]
        box(top, 'Metal2', min(xs) - 0.145, ybus - 0.145, max(xs) + 0.145, ybus + 0.145)
        for p in allp:
            box(top, 'Metal2', p.x - 0.145, p.y - 0.145, p.x + 0.145, ybus + 0.145)
        xl = GATE_X[LINE_OF[bit]]
        box(top, 'Via2', xl - 0.095, ybus - 0.095, xl + 0.095, ybus + 0.095)
        line_end[bit] = max(line_end.get(bit, 0), ybus + 0.3)
        blocks_geo.append((name, y0, y1, span, ybus))
    for s in (1, -1):
        box(top, 'NWell', s * NW_X[0], nw_lo, s * NW_X[1], nw_hi)
    # ---- guard: devices of neighbouring blocks apart
    for a, b in zip(blocks_geo, blocks_geo[1:]):
        if a[4] + 0.145 + 0.25 > b[3][0]:
            print(f'WARNING: blocks {a[0]} and {b[0]} crowd: bus {a[4]:.2f} next device {b[3][0]:.2f}')

    # ---- dummies, strips, VSS join across the strip
    for (d0, d1) in (dummy, top_dummy):
        dc = (d0 + d1) / 2
        box(top, 'Metal5', -X_OUT, d0, X_OUT, d1)
        cxw, cxl = CX['5a']
        for s in (1, -1):
            xcu = s * X_CU
            xcx = s * X_CX
            place(top, cmim(CU_W, CU_L), pya.DTrans(xcu - CU_W / 2, dc - CU_L / 2))
            place(top, cmim(cxw, cxl), pya.DTrans(xcx - cxw / 2, dc - cxl / 2))
            # top plates to the VSS line: one TopMetal1 piece over both, TopVia1 to the plate
            box(top, 'TopMetal1', s * VSS_L[1], dc - fp.TM1_W / 2, s * TANK[0], dc + fp.TM1_W / 2)
            xv = s * round(((X_CX - cxw / 2) + (X_CU + CU_W / 2)) / 2 / 0.005) * 0.005   # on the 5 nm grid
            box(top, 'TopVia1', xv - 0.21, dc - 0.21, xv + 0.21, dc + 0.21)
    for (s0, s1) in strips:
        box(top, 'Metal5', -X_OUT, s0, X_OUT, s1)
    for (s0, s1) in strips + [dummy, top_dummy]:
        yc = (s0 + s1) / 2
        for s in (1, -1):
            for xv in (VSS_RAIL[0] - 0.15, VSS_RAIL[1] + 0.15):
                box(top, 'Via4', s * xv - 0.095, yc - 0.095, s * xv + 0.095, yc + 0.095)

    # ---- TopMetal1 lines, TopVia2 and the TopMetal2 leads
    first = rows[0]
    last = rows[-1]
    r0 = first[3] + ROW_ENC
    rl = last[4] - ROW_ENC
    tank0 = dummy[0] + (dummy[1] - dummy[0]) / 2 + fp.TM1_W / 2 + fp.TM1_S + 0.02
    tank1 = top_dummy[0] + (top_dummy[1] - top_dummy[0]) / 2 - fp.TM1_W / 2 - fp.TM1_S - 0.02
    tank1 = min(tank1, rl + 0.7)
    for s, port in ((-1, 'P'), (1, 'N')):
        box(top, 'TopMetal1', s * TANK[0], tank0, s * TANK[1], tank1)
        box(top, 'TopMetal1', s * VSS_L[0], (dummy[0] + dummy[1]) / 2 - fp.TM1_W / 2,
            s * VSS_L[1], (top_dummy[0] + top_dummy[1]) / 2 + fp.TM1_W / 2)
        # TopVia2 pad: 1.9 um square, widened towards the device strip
        p0 = tank0
        box(top, 'TopMetal1', s * TANK[1], p0, s * (TANK[1] - 1.9), p0 + 1.9)
        xv = s * (TANK[1] - 0.95)
        box(top, 'TopVia2', xv - 0.45, p0 + 0.5, xv + 0.45, p0 + 1.4)
        box(top, 'TopMetal2', xv - 1.0, 0.0, xv + 1.0, p0 + 1.9)
        label(top, 'TopMetal2', port, xv, 1.0)

    # ---- rails: VDD and VSS on Metal4 along the strip, VDD joined on Metal5 at the foot
    for s in (1, -1):
        box(top, 'Metal4', s * VDD_RAIL[0], 0.0, s * VDD_RAIL[1], y_top)
        box(top, 'Metal4', s * VSS_RAIL[0], 0.0, s * VSS_RAIL[1], y_top)
    box(top, 'Metal5', -VDD_RAIL[0], 1.0, VDD_RAIL[0], 2.0)
    for s in (1, -1):
        xv = s * (VDD_RAIL[0] + VDD_RAIL[1]) / 2
        for dx in (-0.25, 0.25):
            box(top, 'Via4', xv + dx - 0.095, 1.5 - 0.095, xv + dx + 0.095, 1.5 + 0.095)
    label(top, 'Metal4', 'VDD', -(VDD_RAIL[0] + VDD_RAIL[1]) / 2, 0.5)
    label(top, 'Metal4', 'VSS', -(VSS_RAIL[0] + VSS_RAIL[1]) / 2, 0.5)

    # ---- gate resistors below the foot dummy, bottom heads are the ports
    order = ['5', '3', '1', 'H', 'Q', '0', '2', '4']
    rx = [-4.9, -3.5, -2.1, -0.7, 0.7, 2.1, 3.5, 4.9]
    for bit, x in zip(order, rx):
        w, l, _ = (um(DEV[f'RG{bit}'][2]['w']), um(DEV[f'RG{bit}'][2]['l']), 0)
        y0 = 0.7
        place(top, pcell('rhigh', w=f'{w:g}u', l=f'{l:g}u', b=0), pya.DTrans(x - w / 2, y0))
        port = DEV[f'RG{bit}'][0][0]
        box(top, 'Metal1', x - w / 2 + 0.02, y0 - 0.41, x + w / 2 - 0.02, y0 - 0.15)
        label(top, 'Metal1', port, x, y0 - 0.28)
        # top head: via to Metal2, jog to the gate line, Metal3 up to the bit's last block
        yh = y0 + l + 0.28
        box(top, 'Metal1', x - 0.2, yh - 0.13, x + 0.2, yh + 0.13)
        box(top, 'Via1', x - 0.095, yh - 0.095, x + 0.095, yh + 0.095)
        xl = GATE_X[LINE_OF[bit]]
        box(top, 'Metal2', min(x, xl) - 0.145, yh - 0.145, max(x, xl) + 0.145, yh + 0.145)
        box(top, 'Via2', xl - 0.095, yh - 0.095, xl + 0.095, yh + 0.095)
        box(top, 'Metal3', xl - GATE_W / 2, yh - 0.145, xl + GATE_W / 2, line_end[bit])
        label(top, 'Metal3', f'G{bit}', xl, yh + 0.5)
    return top


build()
os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)
bb = top.dbbox()
print(f'cap_bank: {bb.width():.2f} x {bb.height():.2f} um, written to {OUT}')
