"""Extracted wire of the drawn oscillator pair, printed after each trim run.

Reads the netlist that signoff gave the run ($SIGNOFF_DIR/cells.spice), takes the
capacitors of the ilo_pair subcircuit (the extraction's wire; devices keep their
own capacitance in their models) and prints:

  tank_coupling_af   differential coupling between the two tanks,
                     (C(DP,RP) + C(DN,RN) - C(DP,RN) - C(DN,RP)) / 4: the capacitance that,
                     between the two differential ports, carries the same current
  tank_coupling_sum_af  the four tank-to-tank capacitances added, whatever their sign
  wire_t{dp,dn,rp,rn}_ff  each tank node's extracted wire, all its capacitors added
  tank_plan_ff       the floorplan's estimate of one tank line's wire in its bank
                     (line to ground and to every switch node under it)
  node_BIT_ff        each bit's switch node, the mean over its blocks' plates (both sides of
                     both banks), and node_BIT_plan_ff, the floorplan's figure: a node's
                     whole wire, to ground, to the tank line over it and to its neighbours

A netlist whose ilo_pair holds no capacitor is the schematic: the script then says so
and prints none of these figures, so any row on them is not measured. A netlist with
no ilo_pair, a capacitor line it can't read or a missing switch node fails the run.
"""
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', 'layout'))
import floorplan  # noqa: E402
import gen_cap_bank  # noqa: E402

SUFFIX = {'f': 1e-15, 'a': 1e-18, 'p': 1e-12, 'n': 1e-9, 'u': 1e-6, 'm': 1e-3, 'k': 1e3, 'meg': 1e6, 'g': 1e9}
TANKS = ('TDP', 'TDN', 'TRP', 'TRN')


def value(text):
    """A SPICE number with its scale suffix, in SI units; ValueError if it is none."""
    m = re.fullmatch(r'([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fapnumkg])?[a-zA-Z]*', text.strip())
    if not m:
        raise ValueError(f'not a number: {text!r}')
    return float(m.group(1)) * SUFFIX.get((m.group(2) or '').lower(), 1.0)


def read_cell(lines, cell='ilo_pair'):
    """Ports and capacitors of one subcircuit: (ports, {(a, b): farads}) with a < b, names upper-case."""
    ports, caps, inside, joined = None, {}, False, []
    for raw in lines:
        line = raw.rstrip('\n')
        if line.startswith('+') and joined:
            joined[-1] += ' ' + line[1:]
        else:
            joined.append(line)
    for line in joined:
        words = line.split()
        if not words or line.lstrip().startswith('*'):
            continue
        head = words[0].lower()
        if head == '.subckt' and len(words) > 1 and words[1].lower() == cell.lower():
            inside = True
            ports = [w.upper() for w in words[2:] if '=' not in w]
            continue
        if inside and head == '.ends':
            inside = False
            continue
        if inside and head.startswith('c'):
            if len(words) < 4:
                raise ValueError(f'capacitor line with no value: {line!r}')
            a, b = words[1].upper(), words[2].upper()
            c = value(words[3].split('=')[-1])
            if a != b:
                key = (a, b) if a < b else (b, a)
                caps[key] = caps.get(key, 0.0) + c
    if ports is None:
        raise ValueError(f'no subcircuit {cell} in the netlist')
    return ports, caps


def between(caps, a, b):
    return caps.get((a, b) if a < b else (b, a), 0.0)


def node_total(caps, net):
    return sum(c for (a, b), c in caps.items() if net in (a, b))


def coupling(caps, dp, dn, rp, rn):
    """Differential coupling between two differential ports, and the four capacitances added."""
    pp, nn = between(caps, dp, rp), between(caps, dn, rn)
    pn, np_ = between(caps, dp, rn), between(caps, dn, rp)
    return (pp + nn - pn - np_) / 4, pp + nn + pn + np_


def read_mims(lines, cell='ilo_pair'):
    """The cap_cmim instances of one subcircuit: [(top net, bottom net, w um, l um)], names upper-case."""
    mims, inside = [], False
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == '.subckt':
            inside = len(words) > 1 and words[1].lower() == cell.lower()
        elif head == '.ends':
            inside = False
        elif inside and head.startswith('x') and 'cap_cmim' in words:
            p = dict(w.split('=', 1) for w in words if '=' in w)
            mims.append((words[1].upper(), words[2].upper(), value(p['w']) * 1e6, value(p['l']) * 1e6))
    return mims


def units(w, l, unit, tolerance=1e-3):
    """How many MIM units of size unit (w, l in um) one MIM of w x l stands for: 1 for the unit
    itself, n for n units joined with their total area and half-perimeter kept
    (layout/merge_fingers.py), 0 for any other size."""
    uw, ul = unit
    n = round(w * l / (uw * ul))
    if n < 1:
        return 0
    if abs(w * l - n * uw * ul) > tolerance * n * uw * ul or abs(w + l - n * (uw + ul)) > tolerance * n * (uw + ul):
        return 0
    return n


def switch_nodes(mims, tanks):
    """Each bank block's switch nodes, found by what hangs on them (the extraction keeps few
    of the schematic's inner names): a node under the tank's Cu's, its count of Cu's and the
    size of its Cx (VSS on top) give its bit. Returns {bit: [nodes]}; a node whose Cx are of
    more than one bit's size or match no bit, or a bit with the wrong count of nodes, fails."""
    cu = tuple(gen_cap_bank.CU)
    count, cx = {}, {}
    for top, bottom, w, l in mims:
        if top in tanks and units(w, l, cu):
            count[bottom] = count.get(bottom, 0) + units(w, l, cu)
        elif top == 'VSS':
            found = [b for b, size in gen_cap_bank.CX.items() if units(w, l, size)]
            cx.setdefault(bottom, set()).add(found[0] if len(found) == 1 else f'{w:g} x {l:g} um')
    bits = {}
    for node, n in count.items():
        if node not in cx:
            raise ValueError(f'switch node {node} has no Cx')
        if len(cx[node]) != 1:
            raise ValueError(f'switch node {node} has Cx of {len(cx[node])} sizes')
        bit, = cx[node]
        if bit not in gen_cap_bank.CX:
            raise ValueError(f'switch node {node}: Cx {bit} is no bit\'s')
        bits.setdefault(bit, []).append(node)
    for bit, n in gen_cap_bank.CX.items():
        want = 4 if bit in ('0', 'H', 'Q') else 8
        got = len(bits.get(bit, []))
        if got != want:
            raise ValueError(f'bit {bit}: {got} switch nodes in the netlist, not {want}')
    return bits


def figures(ports, caps, mims):
    if len(ports) < 6:
        raise ValueError(f'ilo_pair has {len(ports)} ports, not its 25')
    dp, dn, rp, rn = ports[2:6]
    plan = floorplan.loads(gen_cap_bank.CX)
    cc, csum = coupling(caps, dp, dn, rp, rn)
    out = {'tank_coupling_af': cc * 1e18, 'tank_coupling_sum_af': csum * 1e18}
    for name, net in zip(('wire_tdp_ff', 'wire_tdn_ff', 'wire_trp_ff', 'wire_trn_ff'), (dp, dn, rp, rn)):
        out[name] = node_total(caps, net) * 1e15
    out['tank_plan_ff'] = plan['tank_ff'] + sum(d['tank_ff'] for d in plan['node'].values())
    nodes = switch_nodes(mims, (dp, dn, rp, rn))
    for bit in gen_cap_bank.CELLS:
        vals = [node_total(caps, n) for n in nodes[bit]]
        plans = [d['total_ff'] + d['tank_ff'] for d in plan['node'].values() if d['bit'] == bit]
        out[f'node_{bit}_ff'] = sum(vals) / len(vals) * 1e15
        out[f'node_{bit}_plan_ff'] = sum(plans) / len(plans)
    return out


def main():
    run = os.environ.get('SIGNOFF_DIR', '.')
    path = os.path.join(run, 'cells.spice')
    with open(path) as fh:
        lines = fh.readlines()
    ports, caps = read_cell(lines)
    if not caps:
        print('post_trim: ilo_pair holds no capacitor (the schematic): no wire figures', file=sys.stderr)
        return 0
    for name, v in figures(ports, caps, read_mims(lines)).items():
        print(f'{name} = {v:.6g}')
    return 0


if __name__ == '__main__':
    sys.exit(main())
