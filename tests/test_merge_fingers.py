"""merge_fingers.py: parallel fingers joined, everything else kept, on lines typed by hand."""
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, '..', 'layout'))
import merge_fingers  # noqa: E402

CASE = os.path.join(HERE, 'cases', 'merge_fingers_in.spice')


def merged():
    with open(CASE) as fh:
        return merge_fingers.merge(fh.readlines())


def devices(text):
    return [line.split() for line in text if line[:1] == 'X' and 'sg13_lv' in line]


def test_two_fingers_in_either_order_join():
    out = devices(merged())
    first = [d for d in out if d[0] == 'X1']
    assert len(first) == 1
    p = dict(w.split('=') for w in first[0] if '=' in w)
    assert p['m'] == '2' and p['w'] == '1u' and p['l'] == '0.13u'
    assert 'ng' not in p
    # X2 runs the other way: its drain area (0.2p) lies on S, its source area (0.1p) on D;
    # each junction is the mean of the two fingers' on its net
    assert first[0][1:4] == ['D', 'G', 'S']
    assert p['ad'] == '0.1p' and p['as'] == '0.2p'
    assert p['pd'] == '1u' and p['ps'] == '2u'
    assert p['pre_layout'] == '0'


def test_other_length_gate_or_model_stay_apart():
    names = sorted(d[0] for d in devices(merged()))
    assert names == ['X1', 'X3', 'X4', 'X5']


def test_other_lines_kept():
    text = merged()
    assert 'X6 D S cap_cmim l=1.15u w=1.14u' in text
    assert 'C1 D S 1.5f' in text
    assert text[-1] == '.ends'


def test_missing_parameter_or_garbled_number_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(['X1 D G S B sg13_lv_nmos w=1u l=0.13u\n'])
    with pytest.raises(ValueError):
        merge_fingers.merge(['X1 D G S B sg13_lv_nmos ad=x pd=1u as=0.2p ps=2u w=1u l=0.13u\n'])


def test_command_counts_and_refuses_no_subcircuit(tmp_path):
    out = tmp_path / 'out.spice'
    script = os.path.join(HERE, '..', 'layout', 'merge_fingers.py')
    r = subprocess.run([sys.executable, script, CASE, str(out)], capture_output=True, text=True)
    assert r.returncode == 0
    assert '5 MOS fingers into 4 devices' in r.stdout
    bad = tmp_path / 'bad.spice'
    bad.write_text('X1 D G S B sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=1u l=0.13u\n')
    r = subprocess.run([sys.executable, script, str(bad), str(out)], capture_output=True, text=True)
    assert r.returncode != 0


def mim_sizes(line):
    p = dict(word.split('=') for word in line.split()[4:])
    return merge_fingers.number(p['w']) * 1e6, merge_fingers.number(p['l']) * 1e6


def test_parallel_mims_join_with_area_and_perimeter_kept():
    lines = ['X1 TDP S5 cap_cmim l=1.15u w=1.34u'] * 3 + ['X4 TDP S4 cap_cmim l=1.15u w=1.34u',
                                                        'X5 TDP S5 cap_cmim l=1.14u w=2.16u', '.ends']
    out = merge_fingers.merge_mims(lines)
    assert len(out) == 4 and out[-1] == '.ends'
    w, l = mim_sizes(out[0])
    assert out[0].split()[:4] == ['X1', 'TDP', 'S5', 'cap_cmim']
    assert abs(w * l - 3 * 1.34 * 1.15) < 1e-4 and abs(w + l - 3 * (1.34 + 1.15)) < 1e-4
    assert w > l
    # a lone unit and a unit of another size keep their own lines
    assert out[1] == 'X4 TDP S4 cap_cmim l=1.15u w=1.34u'
    assert out[2] == 'X5 TDP S5 cap_cmim l=1.14u w=2.16u'


def test_small_couplings_move_to_ground_and_totals_stay():
    lines = ['.subckt x TDP A B VSS', 'C1 A B 1f', 'C2 A VSS 100f', 'C3 B VSS 100f',
             'C4 A TDP 0.1f', 'C5 TDP VSS 50f', 'C6 B D 10f', 'C7 D VSS 20f', '.ends']
    out, moved = merge_fingers.ground_couplings(lines, share=0.03)
    assert moved == 1
    assert 'C1 A B 1f' not in out
    # kept: the tank's coupling however small, and a coupling above 3 % of both its nets
    assert 'C4 A TDP 0.1f' in out and 'C6 B D 10f' in out
    grounded = {line.split()[1]: merge_fingers.number(line.split()[3]) for line in out if line.startswith('Cg')}
    assert abs(grounded['A'] - 1e-15) < 1e-20 and abs(grounded['B'] - 1e-15) < 1e-20
    assert out[-1] == '.ends'


def test_coupling_share_picks_the_smaller_net():
    # 2f is under 3 % of A (100f) but not of B (10f): kept
    lines = ['C1 A B 2f', 'C2 A VSS 100f', 'C3 B VSS 8f', '.ends']
    out, moved = merge_fingers.ground_couplings(lines, share=0.03)
    assert moved == 0 and 'C1 A B 2f' in out
    out, moved = merge_fingers.ground_couplings(list(reversed(lines[:3])) + ['.ends'], share=0.03)
    assert moved == 0


def test_couplings_between_switch_nodes_are_kept():
    # S5 and S4 hang from the tank through MIMs: their coupling sets the bank's step and stays;
    # a switch node's coupling to a gate line moves to ground like any other
    lines = ['X1 TDP S5 cap_cmim l=1.15u w=1.34u', 'X2 TDP S4 cap_cmim l=1.15u w=1.34u', 'C1 S5 G5 0.1f',
             'C2 S5 VSS 100f', 'C3 G5 VSS 100f', 'C4 S5 S4 0.1f', 'C5 S4 VSS 100f', '.ends']
    out, moved = merge_fingers.ground_couplings(lines, share=0.03)
    assert moved == 1
    assert 'C4 S5 S4 0.1f' in out and 'C1 S5 G5 0.1f' not in out
