"""Floorplan of ilo_pair's bank array and the wire load it puts on each node.

The array is planned before it is drawn, so that the schematics on which the
corners are closed carry the wire the drawn core will add (R19). The loads are
written into the trim bank by scripts/gen_cap_bank.py (cparasitic on each
switch node and tank bus); `make floorplan` writes doc/floorplan.md.

Plan
----
Unit cell: one Metal5 plate is the unit's switch node. It is the bottom plate
of both MIMs: Cu (top plate on TopMetal1, the tank) and Cx (top plate on
TopMetal1, VSS), side by side. A column is a stack of unit cells of one bank
and one side; the units of one bit sit in adjacent rows, so their plates merge
into one strip and need no strap. Every bit occupies the same rows in all four
columns.

Columns, left to right: R_P, R_N, D_N, D_P (R the trim bank on the reference,
D the dummy bank on the detector), with a VSS line on the axis between R_N and
D_N. The array is mirror-symmetric about that axis, the axis between the two
tanks: every unit of R has its image in D. Each bit occupies the same rows in
all four columns, so along the array's length (its long side) a gradient moves
R and D alike; across it, a gradient scales each whole bank, which shifts the
null and makes no step error. Each tank line runs the length of its column on
TopMetal2, over the Cu tops, and leaves at the array's end towards its core.
A VSS TopMetal1 line over each Cx column lies between neighbouring tank lines.

Why not interdigitate columns (R_P, D_P, D_N, R_N): a bank's P and N columns
would then lie three columns apart, and each switch node would need a 9.3 um
run to its switch, 0.84 fF, which is 1.1 fF a unit on bit 0 against the 0.3 fF
that the bank's Cx is fitted to hold; and a tank line of one oscillator would run
beside one of the other's alone, which couples the tanks differentially.

Switches, pulls, the pull-downs' cascodes and each cell's gate resistor sit
under the array (front end), under the boundary between their bank's P and N
columns, beneath a Metal4 VSS shield; each switch node comes down from its
strip through a via stack and a Metal2 run of half a column's width. The
devices' own junctions are in their models; the gate lines carry DC and load
nothing that matters.

Capacitance: the kit's extraction coefficients, nominal corner, from
$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech (aF/um2 for area,
aF/um for an edge). A wire's load is its area term plus a fringe on both long
edges, to the substrate or to the shield under it, whichever the plan puts
there. Coupling between neighbouring strips is counted as load to ground,
which errs high. The drawn core's extraction is compared with these figures.
"""
import sys

# Design rules, um (kit DRC: MIM.a, MIM.b, MIM.c, TM1.a/b, TM2.a, Mn.e)
MIM_MIN = 1.14
MIM_SPACE = 0.6
M5_ENC_MIM = 0.6
TM1_W = 1.64
TM1_S = 1.64
TM2_W = 2.0
M5_SPACE_WIDE = 0.24

# Extraction coefficients, nominal (aF/um2, aF/um)
AREA = {'m2_m4': 23.122, 'm5_sub': 7.136, 'tm2_sub': 3.233, 'tm2_m5': 6.425, 'tm2_tm1': 12.965}
FRINGE = {'m2_m4': 36.335, 'm5_sub': 27.527, 'tm2_sub': 31.175, 'tm2_m5': 37.206}
VIA_STACK_FF = 0.05     # Via1..Via4 stack with its landing pads, one a switch node

# Bits from the array's foot: (cell, units); rows follow this order.
# H and Q are the half-LSB and quarter-LSB offset cells, one unit each with a larger Cx.
BITS = [('5', 32), ('4', 16), ('3', 8), ('2', 4), ('1', 2), ('0', 1), ('H', 1), ('Q', 1)]
COLUMNS = ['R_P', 'R_N', 'D_N', 'D_P']
CU = MIM_MIN
# Offset cells' Cx: the widest sets the column; the quarter cell's is as wide as the
# half cell's and taller, so the column keeps its width. Others at most 1.26 x 1.37 um.
CX_MAX_W = {'H': 2.355, 'Q': 2.355}
CX_H = {'H': 2.47, 'Q': 5.71}
CX_H_UNIT = 1.37
M2_RUN_W = 0.5              # switch-node run under the shield
TANK_LEAD_UM = 20.0         # from the array's end to the core, each tank line


def unit_cell():
    """Column width, row pitch of a unit cell, and row pitch of each offset cell, um."""
    cx_w = max(CX_MAX_W.values())
    # Cu and Cx centres at least one TopMetal1 width plus space apart
    width = M5_ENC_MIM + CU / 2 + (TM1_W + TM1_S) + cx_w / 2 + M5_ENC_MIM
    pitch = max(CU, CX_H_UNIT) + 2 * M5_ENC_MIM + M5_SPACE_WIDE
    offset = {cell: max(CU, h) + 2 * M5_ENC_MIM + M5_SPACE_WIDE for cell, h in CX_H.items()}
    return width, pitch, offset


def rows_um(cell, n, pitch, offset):
    """Strip length of a cell: its units' rows, or an offset cell's own row."""
    return offset[cell] if cell in offset else n * pitch


def plate_ff(width, length):
    """Metal5 strip to the substrate: area and both long edges."""
    return (AREA['m5_sub'] * width * length + FRINGE['m5_sub'] * 2 * length) * 1e-3


def run_ff(length, w=M2_RUN_W):
    """Metal2 run under the Metal4 VSS shield."""
    return (AREA['m2_m4'] * w * length + FRINGE['m2_m4'] * 2 * length) * 1e-3


def tank_line_ff(length):
    """TopMetal2 tank line over the array (Metal5 plates and TopMetal1 below) and its lead."""
    over = (AREA['tm2_tm1'] * TM2_W + FRINGE['tm2_m5'] * 2) * length
    lead = (AREA['tm2_sub'] * TM2_W + FRINGE['tm2_sub'] * 2) * TANK_LEAD_UM
    return (over + lead) * 1e-3


def loads():
    """Wire load of each switch node (fF, per side) and each tank line (fF)."""
    width, pitch, offset = unit_cell()
    span = width / 2                           # from the strip to the P/N boundary
    node = {}
    for cell, n in BITS:
        rows = rows_um(cell, n, pitch, offset)
        plate = plate_ff(width, rows)
        run = run_ff(span) + VIA_STACK_FF
        node[cell] = {'units': n, 'strip_um': rows, 'plate_ff': plate, 'run_ff': run,
                      'total_ff': plate + run}
    height = sum(rows_um(c, n, pitch, offset) for c, n in BITS)
    tank = tank_line_ff(height)
    return {'width_um': width, 'pitch_um': pitch, 'pitch_half_um': offset['H'],
            'pitch_quarter_um': offset['Q'],
            'array_um': (len(COLUMNS) * width, height), 'run_um': span,
            'node': node, 'tank_ff': tank}


def report():
    f = loads()
    w, h = f['array_um']
    out = ['# Bank array floorplan and wire loads', '',
           'Written by scripts/floorplan.py (`make floorplan`); the plan and the coefficients are in its '
           'docstring. These are estimates from line lengths, before the array is drawn; the loads go into '
           'xschem/cap_bank.sch through scripts/gen_cap_bank.py.', '',
           f'- Unit cell: {f["width_um"]:.2f} um wide, row pitch {f["pitch_um"]:.2f} um '
           f'({f["pitch_half_um"]:.2f} um for the half cell, {f["pitch_quarter_um"]:.2f} um for the quarter cell)',
           f'- Array: columns {", ".join(COLUMNS)}; {w:.1f} x {h:.1f} um',
           f'- Switch-node run to its switch: {f["run_um"]:.2f} um of Metal2 under a Metal4 VSS shield, '
           f'plus a via stack ({VIA_STACK_FF} fF)',
           f'- Tank line, each of the four: {h:.1f} um of TopMetal2 over the array and a {TANK_LEAD_UM:g} um lead: '
           f'{f["tank_ff"]:.2f} fF', '',
           '| cell | units | strip (um) | plate (fF) | run (fF) | switch node (fF) | per unit (fF) |',
           '|---|---|---|---|---|---|---|']
    for cell, n in BITS:
        d = f['node'][cell]
        out.append(f'| {cell} | {n} | {d["strip_um"]:.1f} | {d["plate_ff"]:.3f} | {d["run_ff"]:.3f} | '
                   f'{d["total_ff"]:.3f} | {d["total_ff"] / n:.3f} |')
    return '\n'.join(out) + '\n'


if __name__ == '__main__':
    text = report()
    if len(sys.argv) > 1:
        with open(sys.argv[1], 'w') as fh:
            fh.write(text)
    else:
        sys.stdout.write(text)
