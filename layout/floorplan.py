"""Floorplan of ilo_pair's bank array and the wire load it puts on each node.

The array is planned before it is drawn, so that the schematics on which the
corners are closed carry the wire the drawn core will add (R19). The loads are
written into the trim bank by layout/gen_cap_bank.py (cparasitic on each
switch node, between each tank line and the switch nodes under it, and on each
tank line); `make floorplan` writes doc/floorplan.md. layout/cap_bank.py takes
its pitches and the block order from here, so the two stay one plan.

Plan
----
Unit: one Metal5 plate is the unit's switch node and the bottom plate of both
MIMs, Cu (top on TopMetal1, the tank) and Cx (top on TopMetal1, VSS), side by
side across the column. A column is one bank's one side. Across the array,
left to right:

    R_P: Cx Cu | R devices | R_N: Cu Cx || axis || D_N: Cx Cu | D devices | D_P: Cu Cx

so each bank's two tank lines (TopMetal1 over its Cu's) flank its own device
strip, and the two banks face each other across the axis with their VSS lines
(over the Cx's) and a grounded Metal5 strip between them: no tank line of one
oscillator runs beside the other's (R28). The detector's dummy bank is the
mirror image of the trim bank about the axis.

Along a column (R28, R31), every bit of more than one unit is split into two
blocks placed symmetrically about the column's centre, largest outermost:

    dummy 5a 4a 3a 2a 1a H 0 Q 1b 2b 3b 4b 5b dummy

so a linear gradient along the column cancels in every bit; H (half-LSB) and Q
(quarter-LSB) share one row height, so every pair stays symmetric about bit
0. Within a block the units' plates merge into one strip (row pitch = the
tallest MIM + MIM.b). Each block has its own switch, pulls and cascodes in the
device strip beside it, so a block is a cell of its own and the two blocks of a
bit share only their gate line (DC, behind the bit's gate resistor at the
array's foot); no RF strap runs past other bits. A unit-by-unit interleave is
rejected: facing plates of different bits couple by ~1.3 fF a pair, and an off
node carries that load only while its neighbour is on (R31).

Boundaries: the 12 boundaries between blocks each hold a grounded Metal5 strip
with a gap to each plate; each plate then sees the strip, a load that does not
change with the code, and the plates of different bits no longer face each
other. What remains between bits is counted per code state below: the two
switch-node runs of neighbouring blocks in the device strip. A dummy row at
each end of every column (both MIMs with both plates on VSS) is the end
block's grounded neighbour. The tank line stops at the last active row and
leaves over the dummy row on TopMetal2 towards its core.

Capacitance: the kit's extraction coefficients, nominal corner, from
$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech: aF/um2 for an
area, aF/um for an edge, and sidewall coupling C/(s + offset) aF/um for two
edges s um apart on one layer, as Magic computes it. TopMetal1 over a plate
outside its MIM adds to Cu (tank line) or to the node's load (VSS line). The
drawn core's extraction is compared with these figures.
"""
import sys

# Design rules, um (kit DRC: MIM.a/b/c/f, TM1.a/b, Mn.a/e)
MIM_MIN = 1.14
MIM_AREA_MIN = 1.30
MIM_SPACE = 0.6
M5_ENC_MIM = 0.6
TM1_W = 1.64
TM1_S = 1.64
TM2_W = 2.0

# Extraction coefficients, nominal (aF/um2, aF/um; sidewall (C, offset))
AREA = {'m5_sub': 7.136, 'tm1_m5': 42.708, 'tm1_sub': 5.649, 'tm2_sub': 3.233, 'm2_sub': 18.180}
FRINGE = {'m5_sub': 27.527, 'tm1_m5': 65.859, 'tm1_sub': 37.383, 'tm2_sub': 31.175, 'm2_sub': 34.798}
SIDEWALL = {'m5': (53.129, 0.021), 'm2': (40.981, -0.033), 'tm1': (162.172, 0.343)}
VIA_STACK_FF = 0.05     # Via1..Via4 stack with its landing pads, one a block's node

# Unit coupling cap Cu, 1.34 x 1.15 um (MIM.f's smallest is 1.14 x 1.15, as 1.14 x 1.14 is
# 1.2996 um2): the drawn switch node of a one-unit block holds about 9 fF with its Cx at the
# smallest MIM, so a 328 aF step needs about 2.7 fF from tank to node; as wide as fits under
# the 1.64 um tank line, so the rows keep their pitch
CU = (1.34, 1.15)
# Cx at most CX_W_MAX wide: the VSS line over the Cx's is the PCell's top plate width
# (Cx + 0.12 um) and keeps 1.64 um from the tank line. Wide rather than tall, so the rows
# stay short and the tank line runs over less plate.
CX_W_MAX = 2.8
VSS_W = CX_W_MAX + 0.12
# Row pitch inside a block: MIMs up to ROW_MIM_L tall, MIM.b apart
ROW_MIM_L = 1.40
# Offset cells' row: the quarter cell's Cx, the tallest, sets it for both. Under the tank
# line an offset cell's plate is cut back to one unit's (the Cu and its enclosure), so the
# tank line couples to it as to one unit.
OFFSET_MIM_L = 8.4
# Cx per cell (w, l) in um, fitted at tt for equal unit steps (328 aF) on the drawn core's
# extraction (the bank bench holds ilo_pair): each unit's switch node holds about 9 fF there, this
# plan's wire loads being estimates that read about 40 % low. 1.14 um tall and wide,
# so the rows stay 2 um; sides in 10 nm steps, so the PCell's centred vias stay on the 5 nm grid.
# H and Q are one unit each, Cx fitted for half and a quarter of the unit step.
CX = {
    '0': (1.46, 1.14),
    '1': (1.31, 1.14),
    '2': (2.16, 1.14),
    '3': (2.43, 1.14),
    '4': (2.57, 1.14),
    '5': (2.63, 1.14),
    'H': (2.8, 3.65),
    'Q': (2.8, 8.29),
}
# Boundary between blocks: gap, grounded Metal5 strip, gap
BOUND_GAP = 0.6
BOUND_STRIP = 0.5
# Device strip between a bank's P and N columns, and the switch-node run into it
DEV_W = 14.0
RUN_UM = 6.0     # as drawn (layout/cap_bank.py): plate's via stack to the switch's drain bar in the strip centre
RUN_W = 0.5
# Axis between the banks: gap, grounded Metal5 strip, gap
AXIS_GAP = 1.0
AXIS_STRIP = 1.0
TANK_LEAD_UM = 20.0     # TopMetal2 from the column's foot, over the dummy row, to the core

# Bits as units; the split into blocks and their order along a column
BITS = [('5', 32), ('4', 16), ('3', 8), ('2', 4), ('1', 2), ('0', 1), ('H', 1), ('Q', 1)]
OFFSET = ('H', 'Q')
COLUMNS = ['R_P', 'R_N', 'D_N', 'D_P']


def blocks():
    """Blocks from the column's foot to its far end, each (name, bit, units)."""
    split = [(bit, n) for bit, n in BITS if n > 1]
    lower = [(bit + 'a', bit, n // 2) for bit, n in split]
    centre = [('H', 'H', 1), ('0', '0', 1), ('Q', 'Q', 1)]
    upper = [(bit + 'b', bit, n // 2) for bit, n in reversed(split)]
    return lower + centre + upper


def unit_cell():
    """Column width, row pitch of a unit, and row pitch of an offset cell, um."""
    cu_w = CU[0]
    # Cu and Cx centres one TopMetal1 width plus space apart, plates 0.6 um round the MIMs
    width = M5_ENC_MIM + CX_W_MAX / 2 + (VSS_W / 2 + TM1_S + TM1_W / 2) + cu_w / 2 + M5_ENC_MIM
    pitch = ROW_MIM_L + MIM_SPACE
    offset = OFFSET_MIM_L + MIM_SPACE
    return width, pitch, offset


def block_rows_um(bit, n, pitch, offset):
    """Rows of a block: n unit rows, or an offset cell's own row."""
    return offset if bit in OFFSET else n * pitch


def plate_len(bit, n, pitch, offset, cx=None):
    """Metal5 plate length of a block: its rows less one MIM space, plus the enclosure at both ends.
    An offset cell's plate holds its own Cx only, inside the row that the quarter cell sets."""
    if bit in OFFSET and cx:
        return max(cx[bit][1], CU[1]) + 2 * M5_ENC_MIM
    return block_rows_um(bit, n, pitch, offset) - MIM_SPACE + 2 * M5_ENC_MIM


def sidewall_ff(layer, length, space):
    c, off = SIDEWALL[layer]
    return c / (space + off) * length * 1e-3


def plate_ff(width, length):
    """Metal5 plate to the substrate: area and both long edges."""
    return (AREA['m5_sub'] * width * length + FRINGE['m5_sub'] * 2 * length) * 1e-3


def run_ff(length, w=RUN_W):
    """Metal2 switch-node run into the device strip, over the substrate."""
    return (AREA['m2_sub'] * w * length + FRINGE['m2_sub'] * 2 * length) * 1e-3


def tm1_over_plate_ff(length, mim_area, w=TM1_W):
    """A TopMetal1 line over a plate, outside the MIMs under it: area and both edges."""
    return (AREA['tm1_m5'] * max(w * length - mim_area, 0.0) + FRINGE['tm1_m5'] * 2 * length) * 1e-3


def column_len():
    """Active length of a column (blocks and boundaries) and its whole length with the dummy rows."""
    width, pitch, offset = unit_cell()
    bl = blocks()
    active = sum(plate_len(bit, n, pitch, offset) for _, bit, n in bl)
    active += (len(bl) - 1) * (2 * BOUND_GAP + BOUND_STRIP)
    dummy = pitch + M5_ENC_MIM * 2 - MIM_SPACE
    return active, active + 2 * (dummy + BOUND_GAP)


def loads(cx=None):
    """Wire load of each block's switch node and of each tank line, per side (fF).

    cx maps a bit to its Cx (w, l): the VSS line over a plate counts outside the MIMs.
    """
    width, pitch, offset = unit_cell()
    cu_area = CU[0] * CU[1]
    node = {}
    for name, bit, n in blocks():
        length = plate_len(bit, n, pitch, offset, cx)
        cx_area = n * (cx[bit][0] * cx[bit][1] if cx else CX_W_MAX * ROW_MIM_L)
        plate = plate_ff(width, length)
        strip = 2 * sidewall_ff('m5', width, BOUND_GAP)   # grounded strip or dummy at each end
        vss_line = tm1_over_plate_ff(length, cx_area, VSS_W)
        run = run_ff(RUN_UM) + VIA_STACK_FF
        under_tank = plate_len('0', 1, pitch, offset) if bit in OFFSET else length
        tank_to_node = tm1_over_plate_ff(under_tank, n * cu_area)
        node[name] = {'bit': bit, 'units': n, 'plate_um': length, 'plate_ff': plate, 'strip_ff': strip,
                      'vss_line_ff': vss_line, 'run_ff': run,
                      'total_ff': plate + strip + vss_line + run, 'tank_ff': tank_to_node}
    active, whole = column_len()
    nbound = len(blocks()) - 1
    # Tank line: over the strips (to ground), beside the VSS line, and its TopMetal2 lead
    over_strips = nbound * (AREA['tm1_m5'] * TM1_W * BOUND_STRIP) * 1e-3
    beside_vss = sidewall_ff('tm1', active, TM1_S)
    lead = (AREA['tm2_sub'] * TM2_W + FRINGE['tm2_sub'] * 2) * (TANK_LEAD_UM + whole - active) * 1e-3
    # The two tank lines of one bank, across its device strip
    p_to_n = sidewall_ff('tm1', active, DEV_W + 2 * (0.6 + CU[0] / 2 - TM1_W / 2))
    # What couples neighbouring blocks of different bits, counted in every code state:
    # their switch-node runs in the device strip, each at its block's centre; the two
    # smallest neighbouring blocks set the closest pair
    bl = blocks()
    pitch_runs = min(plate_len(a[1], a[2], pitch, offset) / 2 + plate_len(b[1], b[2], pitch, offset) / 2
                     + 2 * BOUND_GAP + BOUND_STRIP for a, b in zip(bl, bl[1:]))
    between = sidewall_ff('m2', RUN_UM, pitch_runs - RUN_W)
    array_w = 4 * width + 2 * DEV_W + 2 * AXIS_GAP + AXIS_STRIP
    return {'width_um': width, 'pitch_um': pitch, 'pitch_offset_um': offset,
            'array_um': (array_w, whole), 'active_um': active, 'boundaries': nbound,
            'node': node, 'tank_ff': over_strips + beside_vss + lead,
            'tank_parts_ff': {'over strips': over_strips, 'beside the VSS line': beside_vss, 'lead': lead},
            'p_to_n_ff': p_to_n, 'between_ff': between, 'run_pitch_um': pitch_runs}


def code_coupling(between_ff):
    """Load that neighbouring blocks' coupling puts on off nodes, for every code and offset state.

    An off node carries the coupling to a neighbour that is on (a differential ground);
    between two off nodes, which move alike, it carries none. Returns (worst fF, code).
    """
    order = [bit for _, bit, _ in blocks()]
    worst = (0.0, 0)
    for code in range(64):
        for h in (0, 1):
            for q in (0, 1):
                state = {str(k): (code >> k) & 1 for k in range(6)}
                state.update({'H': h, 'Q': q})
                load = sum(between_ff for a, b in zip(order, order[1:]) if state[a] != state[b])
                if load > worst[0]:
                    worst = (load, code)
    return worst


def report(cx=None):
    f = loads(cx)
    w, h = f['array_um']
    worst, code = code_coupling(f['between_ff'])
    out = ['# Bank array floorplan and wire loads', '',
           'Written by layout/floorplan.py (`make floorplan`); the plan and the coefficients are in its '
           'docstring. These are estimates from line lengths, before the array is drawn; the loads go into '
           'xschem/cap_bank.sch through layout/gen_cap_bank.py. The drawn core\'s extraction reads each switch '
           'node about 40 % above these figures and each tank line\'s coupling to the plates under it about 40 % '
           'below; the trim bench prints both for every bit (node_BIT_ff beside node_BIT_plan_ff), and Cu and Cx '
           'are fitted on the extraction (doc/failures.md).', '',
           f'- Unit: {f["width_um"]:.2f} um wide, row pitch {f["pitch_um"]:.2f} um '
           f'({f["pitch_offset_um"]:.2f} um for the half and quarter cells)',
           f'- Column order from the foot: dummy, {", ".join(n for n, _, _ in blocks())}, dummy; '
           f'{f["boundaries"]} boundaries, each a {BOUND_STRIP:g} um grounded Metal5 strip {BOUND_GAP:g} um '
           'from both plates',
           f'- Array: columns R_P, R_N | axis | D_N, D_P with a {DEV_W:g} um device strip in each bank; '
           f'{w:.1f} x {h:.1f} um (active column {f["active_um"]:.1f} um)',
           f'- Switch-node run into the device strip: {RUN_UM:g} um of Metal2 plus a via stack ({VIA_STACK_FF} fF)',
           f'- Tank line, each of the four: {f["tank_ff"]:.2f} fF to ground ('
           + ', '.join(f'{k} {v:.2f}' for k, v in f['tank_parts_ff'].items()) +
           f'); {f["p_to_n_ff"]:.2f} fF between a bank\'s P and N lines',
           f'- Between bits: {f["between_ff"] * 1000:.1f} aF a boundary (neighbouring runs); the worst code '
           f'puts {worst * 1000:.0f} aF on off nodes in all (code {code}), the same in every unit step to '
           'within that', '',
           '| block | units | plate (um) | plate (fF) | strips (fF) | VSS line (fF) | run (fF) | '
           'node load (fF) | tank to node (fF) |',
           '|---|---|---|---|---|---|---|---|---|']
    for name, d in f['node'].items():
        out.append(f'| {name} | {d["units"]} | {d["plate_um"]:.1f} | {d["plate_ff"]:.3f} | {d["strip_ff"]:.3f} | '
                   f'{d["vss_line_ff"]:.3f} | {d["run_ff"]:.3f} | {d["total_ff"]:.3f} | {d["tank_ff"]:.3f} |')
    return '\n'.join(out) + '\n'


if __name__ == '__main__':
    text = report(CX)
    if len(sys.argv) > 1:
        with open(sys.argv[1], 'w') as fh:
            fh.write(text)
    else:
        sys.stdout.write(text)
