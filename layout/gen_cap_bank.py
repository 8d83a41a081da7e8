"""Trim bank schematic generator.

Writes xschem/cap_bank.sch: six binary bits, a half-LSB cell and a quarter-LSB
offset cell, every unit's cmims as their own instances. Each bit of more than one unit is
two blocks of half its units, as the floorplan places them about the column's centre
(layout/floorplan.py): each block has its own switch, pulls and cascodes, and the two share
the bit's gate resistor. Run: python3 layout/gen_cap_bank.py [OUT.sch]
"""
import sys

import floorplan

# Unit coupling cap: the smallest cmim that meets MIM.f
CU = floorplan.CU
# Cx per cell (w, l) in um, fitted on the drawn core's extraction
CX = floorplan.CX
# Switch finger width per cell; length
SW_W = {'0': 1.6, '1': 2.0, '2': 2.0, '3': 2.0, '4': 2.0, '5': 2.0, 'H': 1.6, 'Q': 1.6}
SW_L = 0.13
# Pull-up PMOS (off bit) and pull-down NMOS (on bit): one finger a unit on each node.
# The pull-down has a cascode of its size, gate at VDD, between it and the switch node.
PU = {'w': 0.15, 'l': 1.0, 'scale': True}
PD = {'w': 0.15, 'l': 0.13, 'scale': True}
PC = {'w': 0.15, 'l': 0.13, 'scale': True}
# Gate resistor of each cell: rhigh of RG_W um from the bit's port to all its gates, 100 kohm /
# units at 27 C against about 8.4 fF of gate a unit, so every cell's gate edge is alike: 63 % in
# 0.5-0.7 ns falling, 0.9-1.1 ns rising at fast. The pull-downs, still on, then take the switch's
# channel charge as it turns off (70 kohm left the pull-up at 1.45 V, 160 kohm 1.40 V, at fast).
RG_W = 0.5
RG_UNIT_OHM = 100e3
RHIGH_SQ = 1360.0                # ohm per square, typical
RHIGH_HEAD = 2 * 80e-6 / 0.5e-6  # both heads, ohm, at w = 0.5 um
# Wire loads from the floorplan of the bank array (R19): each switch node, each tank line
BLOCKS = floorplan.blocks()
CELLS = ['0', '1', '2', '3', '4', '5', 'H', 'Q']
FLOOR = floorplan.loads(CX)
WIRE_FF = {name: d['total_ff'] for name, d in FLOOR['node'].items()}
TANK_NODE_FF = {name: d['tank_ff'] for name, d in FLOOR['node'].items()}
TANK_FF = FLOOR['tank_ff']
OFFSET = {'H': ('HALF', 'half cell', 'half a step'), 'Q': ('QUARTER', 'quarter cell', 'a quarter step')}
ROW = 400
PITCH = 160

NMOS = 'sg13g2_pr/sg13_lv_nmos.sym'
PMOS = 'sg13g2_pr/sg13_lv_pmos.sym'
CMIM = 'sg13g2_pr/cap_cmim.sym'
RHIGH = 'sg13g2_pr/rhigh.sym'
CPARA = 'sg13g2_pr/cap_cpara.sym'


def units(cell):
    return 1 if cell in OFFSET else 2 ** int(cell)


def gate(cell):
    return OFFSET[cell][0] if cell in OFFSET else 'B' + cell


def um(x):
    return f'{round(x, 4):g}u'


def rg_len(cell):
    """rhigh length in um for the cell's gate resistor: heads counted, and the kit's model
    takes 0.08 um off the drawn width."""
    ohm = RG_UNIT_OHM / units(cell)
    return round((ohm - RHIGH_HEAD) / RHIGH_SQ * (RG_W - 0.08), 2)


class Sheet:
    """xschem text with lab_pin labels on every pin."""

    def __init__(self):
        self.lines = ['v {xschem version=3.4.8RC file_version=1.3}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
        self.nlab = 0

    def label(self, x, y, net, flip):
        self.nlab += 1
        self.lines.append(f'C {{lab_pin.sym}} {x} {y} 0 {flip} '
                          f'{{name=l{self.nlab} sig_type=std_logic lab={net}}}')

    def text(self, x, y, s, size=0.2):
        self.lines.append(f'T {{{s}}} {x} {y} 0 0 {size} {size} {{}}')

    def mos(self, sym, x, y, name, w, l, ng, model, d, g, s, b):
        self.lines.append(f'C {{{sym}}} {x} {y} 0 0 {{name={name} l={um(l)} w={um(w)} ng={ng} m=1 '
                          f'model={model} spiceprefix=X}}')
        top, bot = (d, s) if sym == NMOS else (s, d)
        self.label(x + 20, y - 30, top, 1)
        self.label(x - 20, y, g, 0)
        self.label(x + 20, y + 30, bot, 1)
        self.label(x + 20, y, b, 1)

    def res(self, x, y, name, plus, minus, w, l):
        self.lines.append(f'C {{{RHIGH}}} {x} {y} 0 0 {{name={name} w={um(w)} l={um(l)} model=rhigh body=VSS '
                          f'spiceprefix=X b=0 m=1}}')
        self.label(x, y - 30, plus, 0)
        self.label(x, y + 30, minus, 0)

    def cap(self, x, y, name, plus, minus, w=None, l=None, c=None):
        if c is None:
            self.lines.append(f'C {{{CMIM}}} {x} {y} 0 0 {{name={name} model=cap_cmim w={um(w)} l={um(l)} '
                              f'm=1 spiceprefix=X}}')
        else:
            self.lines.append(f'C {{{CPARA}}} {x} {y} 0 0 {{name={name} model=cparasitic C={c:.3g}f '
                              f'spiceprefix=X}}')
        self.label(x, y - 30, plus, 0)
        self.label(x, y + 30, minus, 0)


def sheet(cx=CX, sw_w=SW_W, pu=PU, pd=PD, pc=PC, wire=WIRE_FF, tank=TANK_FF, tank_node=TANK_NODE_FF):
    sh = Sheet()
    pins = [('iopin', 'P'), ('iopin', 'N')] + [('ipin', f'B{k}') for k in range(6)] + \
        [('ipin', 'HALF'), ('ipin', 'QUARTER'), ('iopin', 'VDD'), ('iopin', 'VSS')]
    for i, (kind, net) in enumerate(pins):
        sh.lines.append(f'C {{{kind}.sym}} -200 {-400 + 30 * i} 0 0 {{name=p{i} lab={net}}}')
    sh.text(0, -680, 'Switched-capacitor trim bank', 0.4)
    sh.text(0, -620, 'Written by layout/gen_cap_bank.py.')
    sh.text(0, -590, 'Unit: Cu from the tank node, Cx from the switch node to VSS (top plate on VSS, as drawn); step Cu^2/(2(Cu+Cs)), '
            'Cu with the tank line over its plate, Cs the whole switch node, about 0.325 fF diff at tt.')
    sh.text(0, -560, 'Every cmim is its own instance so each draws its own mismatch. Bits of more than one unit are '
            'two blocks (a, b) placed about the column centre, each with its own switch (floorplan, R28).')
    sh.text(0, -530, 'Off bit: PMOS pulls its switch nodes to VDD, reverse-biasing the junctions; '
            'on bit: NMOS holds them at VSS.')
    sh.text(0, -500, 'Pull devices have one finger a unit, so every bit holds the same parasitic per unit and '
            'the steps track over corners; Cx is fitted per cell at tt.')
    sh.text(0, -470, 'R5 at code edges: an off bit\'s switch node rides at VDD plus a third of the tank swing, 1.46 V '
            'at fast. A 60 ps falling gate dumped the switch\'s channel charge as the pull-downs let go: node at '
            '-0.4 V, 1.73 V across the pull-up.')
    sh.text(0, -440, 'A rising gate lifted the node through the switch overlap before the pull-down conducted: '
            '1.56 V across the pull-down.')
    sh.text(0, -410, 'So each cell\'s gates sit behind an rhigh (63 % in 0.5 to 1.1 ns at fast) and the pull-downs, '
            'still on, take the channel charge; a cascode at VDD takes the node\'s rise above VDD off the pull-down.')
    if tank:
        sh.cap(-100, 100, 'CTP', 'P', 'VSS', c=tank)
        sh.cap(-30, 100, 'CTN', 'N', 'VSS', c=tank)
        sh.text(-200, 160, f'tank lines: {tank:.3g} fF each, from the floorplan (R19)')
    for r, cell in enumerate(CELLS):
        n = units(cell)
        port = gate(cell)
        g = f'G{cell}'
        lg = rg_len(cell)
        y0 = -300 + 2 * ROW * r
        sh.res(-100, y0 + 150, f'RG{cell}', port, g, RG_W, lg)
        sh.text(-280, y0 + 200, f'gate: rhigh {RG_W:g} x {lg:g} um, {RG_UNIT_OHM / n / 1e3:.3g} kohm for {n} unit(s)')
        w, l = cx[cell]
        what = OFFSET[cell][1] if cell in OFFSET else f'bit {cell}'
        sh.text(700, y0 - 80, f'{what}: Cx {w:g} x {l:g} um' + (f', {OFFSET[cell][2]}' if cell in OFFSET else ''))
        for b, (name, bit, nb) in enumerate([blk for blk in BLOCKS if blk[1] == cell]):
            yb = y0 + ROW * b
            sp, sn = f'SP{name}', f'SN{name}'
            mp, mn = f'MP{name}', f'MN{name}'
            sh.mos(NMOS, 100, yb, f'MS{name}', sw_w[cell] * nb, SW_L, nb, 'sg13_lv_nmos', sp, g, sn, 'VSS')
            sh.text(145, yb - 10, f'block {name} switch: {nb} finger(s) of {sw_w[cell]:g} um, bank Q at code 63 '
                    'about 40 at slow')
            npu = nb if pu.get('scale') else 1
            npd = nb if pd.get('scale') else 1
            npc = nb if pc.get('scale') else 1
            sh.mos(PMOS, 100, yb + 150, f'MUP{name}', pu['w'] * npu, pu['l'], npu, 'sg13_lv_pmos', sp, g, 'VDD', 'VDD')
            sh.mos(PMOS, 250, yb + 150, f'MUN{name}', pu['w'] * npu, pu['l'], npu, 'sg13_lv_pmos', sn, g, 'VDD', 'VDD')
            sh.text(295, yb + 140, 'pull-up: l=1 um channel isolates its gate, node Q above 40; 90 % in 5 ns at slow '
                    'behind the gate resistor')
            sh.mos(NMOS, 100, yb + 260, f'MDP{name}', pd['w'] * npd, pd['l'], npd, 'sg13_lv_nmos', mp, g, 'VSS', 'VSS')
            sh.mos(NMOS, 250, yb + 260, f'MDN{name}', pd['w'] * npd, pd['l'], npd, 'sg13_lv_nmos', mn, g, 'VSS', 'VSS')
            sh.mos(NMOS, 400, yb + 260, f'MCP{name}', pc['w'] * npc, pc['l'], npc, 'sg13_lv_nmos', sp, 'VDD', mp, 'VSS')
            sh.mos(NMOS, 550, yb + 260, f'MCN{name}', pc['w'] * npc, pc['l'], npc, 'sg13_lv_nmos', sn, 'VDD', mn, 'VSS')
            sh.text(100, yb + 305, 'pull-down: on only where the switch shorts the node differentially, so costs no Q')
            sh.text(100, yb + 330, 'cascode, gate at VDD, as wide: holds the pull-down below VDD - Vt while the node '
                    'rides above VDD')
            if wire:
                sh.cap(550, yb, f'CWP{name}', sp, 'VSS', c=wire[name])
                sh.cap(620, yb, f'CWN{name}', sn, 'VSS', c=wire[name])
                sh.cap(550, yb + 120, f'CTP{name}', 'P', sp, c=tank_node[name])
                sh.cap(620, yb + 120, f'CTN{name}', 'N', sn, c=tank_node[name])
                sh.text(500, yb + 50, f'wire {wire[name]:.3g} fF to VSS and {tank_node[name]:.3g} fF from the tank line, '
                        'from the floorplan (R19)')
            for i in range(nb):
                x = 700 + PITCH * i
                sh.cap(x, yb, f'CUP{name}_{i}', 'P', sp, *CU)
                sh.cap(x, yb + 90, f'CXP{name}_{i}', 'VSS', sp, w, l)
                sh.cap(x + 70, yb, f'CUN{name}_{i}', 'N', sn, *CU)
                sh.cap(x + 70, yb + 90, f'CXN{name}_{i}', 'VSS', sn, w, l)
    return '\n'.join(sh.lines) + '\n'


if __name__ == '__main__':
    out = sys.argv[1] if len(sys.argv) > 1 else 'xschem/cap_bank.sch'
    with open(out, 'w') as f:
        f.write(sheet())
