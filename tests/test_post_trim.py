"""post_trim.py: the extracted pair's wire, from capacitors typed by hand."""
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, '..', 'benches'))
import post_trim  # noqa: E402

CASE = os.path.join(HERE, 'cases', 'post_trim_pair.spice')


def cell():
    with open(CASE) as fh:
        return post_trim.read_cell(fh)


def test_values_with_suffixes():
    assert post_trim.value('1.429e-17') == pytest.approx(1.429e-17)
    assert post_trim.value('12.3f') == pytest.approx(12.3e-15)
    assert post_trim.value('5a') == pytest.approx(5e-18)
    assert post_trim.value('2meg') == pytest.approx(2e6)
    for bad in ('', 'f', 'x1', '1..2'):
        with pytest.raises(ValueError):
            post_trim.value(bad)


def test_ports_and_caps_read():
    ports, caps = cell()
    assert ports[:6] == ['VDD', 'VSS', 'TDP', 'TDN', 'TRP', 'TRN']
    # both orders of one pair add up; the MIM instance is a device, not wire
    assert post_trim.between(caps, 'TRP', 'VSS') == pytest.approx(4e-15)
    assert post_trim.node_total(caps, 'TRP') == pytest.approx(10e-18 + 2e-18 + 4e-15 + 0.5e-15)


def test_coupling_known_answer_and_sign():
    ports, caps = cell()
    cc, csum = post_trim.coupling(caps, 'TDP', 'TDN', 'TRP', 'TRN')
    # (10 + 10 - 2 - 2) / 4 aF, and 24 aF in all
    assert cc == pytest.approx(4e-18)
    assert csum == pytest.approx(24e-18)
    # the tanks' sides crossed: the same coupling with its sign turned
    cc2, _ = post_trim.coupling(caps, 'TDP', 'TDN', 'TRN', 'TRP')
    assert cc2 == pytest.approx(-4e-18)


def test_missing_cell_and_garbled_lines_fail():
    with pytest.raises(ValueError):
        post_trim.read_cell(['.subckt other A B', 'C1 A B 1f', '.ends'])
    with pytest.raises(ValueError):
        post_trim.read_cell(['.subckt ilo_pair A B', 'C1 A B', '.ends'])
    with pytest.raises(ValueError):
        post_trim.read_cell(['.subckt ilo_pair A B', 'C1 A B one', '.ends'])


def test_missing_switch_node_fails():
    ports, caps = cell()
    with pytest.raises(ValueError):
        post_trim.switch_nodes(caps, '0')


def run(tmp_path, text):
    (tmp_path / 'cells.spice').write_text(text)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, os.path.join(HERE, '..', 'benches', 'post_trim.py')],
                          env=env, capture_output=True, text=True)


def test_schematic_prints_no_figure(tmp_path):
    r = run(tmp_path, '.subckt ilo_pair VDD VSS TDP TDN TRP TRN\nX0 TRP a cap_cmim w=1u l=1u\n.ends\n')
    assert r.returncode == 0
    assert '=' not in r.stdout
    assert 'schematic' in r.stderr


def test_no_netlist_or_no_node_fails(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    r = subprocess.run([sys.executable, os.path.join(HERE, '..', 'benches', 'post_trim.py')],
                       env=env, capture_output=True, text=True)
    assert r.returncode != 0
    # wire present but the banks' switch nodes absent
    with open(CASE) as fh:
        r = run(tmp_path, fh.read())
    assert r.returncode != 0
    assert 'switch nodes' in r.stderr


def synthetic_mims():
    """Every block of both banks, both sides: its Cu's from the tank, its Cx's under VSS."""
    import gen_cap_bank
    import floorplan
    mims = []
    for bank, (p, n) in (('R', ('TRP', 'TRN')), ('D', ('TDP', 'TDN'))):
        for name, bit, units in floorplan.blocks():
            for side, tank in (('P', p), ('N', n)):
                node = f'XB{bank}_S{side}{name}'.upper()
                for _ in range(units):
                    mims.append((tank, node) + tuple(gen_cap_bank.CU))
                    mims.append(('VSS', node) + tuple(gen_cap_bank.CX[bit]))
    return mims


def test_switch_nodes_found_by_their_caps():
    nodes = post_trim.switch_nodes(synthetic_mims(), ('TDP', 'TDN', 'TRP', 'TRN'))
    # bits of two blocks: 8 nodes (a and b, P and N, both banks); bit 0 and the offset cells: 4
    assert sorted(nodes['5']) == sorted(f'XB{b}_S{s}5{h}' for b in 'RD' for s in 'PN' for h in 'AB')
    assert len(nodes['0']) == 4 and len(nodes['H']) == 4 and len(nodes['Q']) == 4


def test_switch_node_with_a_strange_cx_or_missing_fails():
    mims = synthetic_mims()
    top, node, w, l = mims[1]
    mims[1] = (top, node, w + 0.05, l)
    with pytest.raises(ValueError):
        post_trim.switch_nodes(mims, ('TDP', 'TDN', 'TRP', 'TRN'))
    short = [m for m in synthetic_mims() if m[1] != 'XBR_SP0']
    with pytest.raises(ValueError):
        post_trim.switch_nodes(short, ('TDP', 'TDN', 'TRP', 'TRN'))


def test_units_of_joined_mims():
    cu = tuple(post_trim.gen_cap_bank.CU)
    assert post_trim.units(*cu, cu) == 1
    assert post_trim.units(cu[1], cu[0], cu) == 1
    # 16 units with their area and half-perimeter kept, as merge_fingers writes them
    area, half = 16 * cu[0] * cu[1], 16 * (cu[0] + cu[1])
    short = (half - (half * half - 4 * area) ** 0.5) / 2
    assert post_trim.units(area / short, short, cu) == 16
    # the same area as one square plate is no group of units
    assert post_trim.units(area ** 0.5, area ** 0.5, cu) == 0
    assert post_trim.units(cu[0] + 0.05, cu[1], cu) == 0


def test_switch_nodes_found_in_joined_mims():
    import merge_fingers
    lines = [f'X{index} {top} {node} cap_cmim l={l}u w={w}u'
             for index, (top, node, w, l) in enumerate(synthetic_mims())]
    joined = []
    for line in merge_fingers.merge_mims(lines):
        words = line.split()
        p = dict(word.split('=') for word in words[4:])
        joined.append((words[1], words[2], post_trim.value(p['w']) * 1e6, post_trim.value(p['l']) * 1e6))
    assert len(joined) < len(lines)
    nodes = post_trim.switch_nodes(joined, ('TDP', 'TDN', 'TRP', 'TRN'))
    assert sorted(nodes['5']) == sorted(f'XB{b}_S{s}5{h}' for b in 'RD' for s in 'PN' for h in 'AB')
    assert len(nodes['0']) == 4 and len(nodes['H']) == 4 and len(nodes['Q']) == 4
