"""Join the fingers of each extracted MOS device back into one instance.

Magic extracts a multi-finger transistor as one device a finger, so the drawn pair's
netlist holds 1174 MOS instances where its schematic has 212 devices: every bench then costs
about five times its schematic run. Fingers in parallel (one model, one gate, one bulk,
one length and width, the same two channel nets in either order) are one device of the
schematic: this writes them as one instance of one finger's width with m the count, and
each junction's area and perimeter the mean of the fingers' on the net it belongs to.
The kit's models scale every current and capacitance by m, and draw one mismatch for
the whole area (delvto over sqrt(m l w)), as for the schematic's device, so the run
gives what the fingers give: a 16-finger switch reads the same drain capacitance and
conductance at 8 GHz, on and off, as its 16 fingers. Written as w the sum with ng the
count, the PSP model reads the extracted junctions per finger again and gives 31 %
less drain capacitance. Every other line (capacitors, resistors, MIMs) is copied as it is,
so the wire Magic extracted is all there.

Two reductions follow, each keeping every net's capacitance. Identical MIM units in parallel
between the same two nets (a bank bit's 16 units) become one MIM whose width and length keep
the units' total area and perimeter, so the kit's area and fringe terms give the same
capacitance and its mismatch draw scales with the total area as the units' sum does. A
coupling capacitor smaller than COUPLING_SHARE of the wire capacitance of either net it joins
moves to ground on both nets. Couplings that touch a tank, and couplings between two switch nodes
(nodes that a MIM joins to a tank), are kept whatever their size: moving even those under 1 % to
ground raised the bank's largest step from 336.6 to 343.6 aF and its DNL from 8.5 to 15.6 aF.

    python3 layout/merge_fingers.py IN.spice OUT.spice
"""
import collections
import math
import re
import sys

MOS = ('sg13_lv_nmos', 'sg13_lv_pmos')
MIM = 'cap_cmim'
COUPLING_SHARE = 0.03
TANKS = ('TDP', 'TDN', 'TRP', 'TRN')
UNIT = {'f': 1e-15, 'p': 1e-12, 'n': 1e-9, 'u': 1e-6, 'm': 1e-3}


def number(text):
    m = re.fullmatch(r'([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum])?', text)
    if not m:
        raise ValueError(f'not a number: {text!r}')
    return float(m.group(1)) * UNIT.get(m.group(2) or '', 1.0)


def fmt(v, unit):
    """Metres or square metres in the netlist's own style: um or p (um2)."""
    return f'{v / 1e-6:.6g}u' if unit == 'm' else f'{v / 1e-12:.6g}p'


def parse_mos(words):
    """(name, d, g, s, b, model, {param: float}) of a MOS line, or None for any other line."""
    plain = [w for w in words if '=' not in w]
    if len(plain) != 6 or plain[5] not in MOS:
        return None
    params = {}
    for w in words:
        if '=' in w:
            k, v = w.split('=', 1)
            params[k.lower()] = v
    for need in ('w', 'l', 'ad', 'as', 'pd', 'ps'):
        if need not in params:
            raise ValueError(f'{plain[0]}: no {need}')
    name, d, g, s, b, model = plain
    return name, d, g, s, b, model, params


def merge(lines):
    """The netlist's lines with each group of parallel fingers written as one device."""
    out, groups, order = [], {}, []
    for line in lines:
        words = line.split()
        mos = parse_mos(words) if words and words[0][0] in 'Xx' else None
        if mos is None:
            out.append(line.rstrip('\n'))
            continue
        name, d, g, s, b, model, p = mos
        key = (model, g, b, frozenset((d, s)), p['l'], p['w'], p.get('pre_layout'))
        if key not in groups:
            groups[key] = {'name': name, 'd': d, 's': s, 'n': 0, 'area': {}, 'perim': {}, 'p': p}
            order.append(key)
            out.append(key)
        grp = groups[key]
        grp['n'] += 1
        for net, a, pe in ((d, p['ad'], p['pd']), (s, p['as'], p['ps'])):
            grp['area'][net] = grp['area'].get(net, 0.0) + number(a)
            grp['perim'][net] = grp['perim'].get(net, 0.0) + number(pe)
    text = []
    for item in out:
        if not isinstance(item, tuple):
            text.append(item)
            continue
        grp = groups[item]
        model, g, b = item[0], item[1], item[2]
        d, s, n, p = grp['d'], grp['s'], grp['n'], grp['p']
        extra = f' pre_layout={p["pre_layout"]}' if 'pre_layout' in p else ''
        if d == s:
            ad = as_ = grp['area'][d] / 2 / n
            pd = ps = grp['perim'][d] / 2 / n
        else:
            ad, as_ = grp['area'][d] / n, grp['area'][s] / n
            pd, ps = grp['perim'][d] / n, grp['perim'][s] / n
        text.append(f'{grp["name"]} {d} {g} {s} {b} {model} ad={fmt(ad, "m2")} pd={fmt(pd, "m")} '
                    f'as={fmt(as_, "m2")} ps={fmt(ps, "m")} w={p["w"]} l={p["l"]} m={n}{extra}')
    return text


def merge_mims(lines):
    """The lines with each group of identical MIM units between the same two nets as one MIM."""
    out, groups = [], {}
    for line in lines:
        words = line.split()
        if len(words) != 6 or words[3] != MIM or words[0][0] not in 'Xx':
            out.append(line)
            continue
        params = dict(word.split('=', 1) for word in words[4:])
        key = (words[1], words[2], params['w'], params['l'])
        if key not in groups:
            groups[key] = [words[0], 0]
            out.append(key)
        groups[key][1] += 1
    text = []
    for item in out:
        if not isinstance(item, tuple):
            text.append(item)
            continue
        name, count = groups[item]
        width, length = number(item[2]), number(item[3])
        if count == 1:
            text.append(f'{name} {item[0]} {item[1]} {MIM} l={item[3]} w={item[2]}')
            continue
        # Sides with the units' total area and half-perimeter
        area, half = count * width * length, count * (width + length)
        short = (half - math.sqrt(half * half - 4 * area)) / 2
        text.append(f'{name} {item[0]} {item[1]} {MIM} l={fmt(short, "m")} w={fmt(area / short, "m")}')
    return text


def ground_couplings(lines, share=COUPLING_SHARE):
    """The lines with small couplings moved to ground on both nets, ground being the subcircuit's VSS."""
    wire = collections.Counter()
    caps = []
    kept = set(TANKS)
    for line in lines:
        words = line.split()
        if len(words) >= 4 and words[3] == MIM and (words[1] in TANKS or words[2] in TANKS):
            kept.update(words[1:3])
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) == 4 and words[0][0] in 'Cc':
            value = number(words[3])
            wire[words[1]] += value
            wire[words[2]] += value
            caps.append((index, words[1], words[2], value))
    moved = collections.Counter()
    drop = set()
    for index, first, second, value in caps:
        if 'VSS' in (first, second) or first in TANKS or second in TANKS or (first in kept and second in kept):
            continue
        if value < share * min(wire[first], wire[second]):
            moved[first] += value
            moved[second] += value
            drop.add(index)
    text = []
    for index, line in enumerate(lines):
        if index in drop:
            continue
        if line.startswith('.ends'):
            text.extend(f'Cg{number_} {net} VSS {value:.5g}' for number_, (net, value) in enumerate(sorted(moved.items())))
        text.append(line)
    return text, len(drop)


def main(argv):
    if len(argv) != 3:
        sys.stderr.write('usage: merge_fingers.py IN.spice OUT.spice\n')
        return 2
    with open(argv[1]) as fh:
        lines = fh.readlines()
    if not any(line.lower().startswith('.subckt') for line in lines):
        sys.stderr.write(f'{argv[1]}: no subcircuit\n')
        return 1
    text = merge(lines)
    mims_before = sum(1 for line in text if MIM in line.split()[3:4])
    text = merge_mims(text)
    mims_after = sum(1 for line in text if MIM in line.split()[3:4])
    text, grounded = ground_couplings(text)
    before = sum(1 for line in lines if parse_mos(line.split()) if line[:1] in 'Xx')
    after = sum(1 for line in text if parse_mos(line.split()) if line[:1] in 'Xx')
    with open(argv[2], 'w') as fh:
        fh.write(f'* {argv[2]}: written by layout/merge_fingers.py from {argv[1]}, '
                 f'{before} fingers joined into {after} devices, {mims_before} MIM units into {mims_after}, '
                 f'{grounded} couplings under {COUPLING_SHARE:.0%} of a net moved to ground\n')
        fh.write('\n'.join(text) + '\n')
    print(f'merge_fingers: {before} MOS fingers into {after} devices, {mims_before} MIM units into {mims_after}, '
          f'{grounded} couplings moved to ground')
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
