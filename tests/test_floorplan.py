"""Floorplan wire loads: known answers from the kit's coefficients, typed in by hand."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), '..', 'layout'))
import floorplan  # noqa: E402
import gen_cap_bank  # noqa: E402


def test_plate_known_answer():
    # 6.23 x 2.81 um of Metal5: 7.136 aF/um2 area and 27.527 aF/um on both long edges
    want = (7.136 * 6.23 * 2.81 + 27.527 * 2 * 2.81) * 1e-3
    assert abs(floorplan.plate_ff(6.23, 2.81) - want) < 1e-9
    assert abs(want - 0.2797) < 1e-3


def test_run_known_answer():
    # 3.0 um of 0.5 um Metal2 over the substrate: 18.180 aF/um2 and 34.798 aF/um a side
    assert abs(floorplan.run_ff(3.0) - (18.180 * 0.5 * 3 + 34.798 * 6) * 1e-3) < 1e-9


def test_sidewall_known_answer():
    # Metal5 plate edge 7.09 um long, 0.6 um from a grounded strip: 53.129 / (0.6 + 0.021) aF/um
    assert abs(floorplan.sidewall_ff('m5', 7.09, 0.6) - 0.6066) < 1e-3
    # TopMetal1 at 1.64 um: 162.172 / (1.64 + 0.343) aF/um, ten times Metal5's at 0.6 um per um
    assert abs(floorplan.sidewall_ff('tm1', 1.0, 1.64) - 0.08178) < 1e-4


def test_unit_cell_rules():
    width, pitch, offset = floorplan.unit_cell()
    # Cx (2.8 um) under a 2.92 um VSS line, 1.64 um from the 1.64 um tank line over Cu (1.34 um wide),
    # 0.6 um of Metal5 round both
    assert abs(width - (0.6 + 1.4 + (1.46 + 1.64 + 0.82) + 0.67 + 0.6)) < 1e-9
    assert abs(pitch - (1.40 + 0.6)) < 1e-9
    assert abs(offset - (floorplan.OFFSET_MIM_L + 0.6)) < 1e-9


def test_blocks_mirror_about_bit_0():
    bl = floorplan.blocks()
    names = [n for n, _, _ in bl]
    assert names == ['5a', '4a', '3a', '2a', '1a', 'H', '0', 'Q', '1b', '2b', '3b', '4b', '5b']
    centre = names.index('0')
    for i, (name, bit, n) in enumerate(bl):
        mate = bl[2 * centre - i]
        assert mate[1] == bit or {bit, mate[1]} == {'H', 'Q'}
        assert mate[2] == n
    # 63 units of the bits and one each for the offset cells
    assert sum(n for _, _, n in bl) == 65
    assert sum(n for _, bit, n in bl if bit == '5') == 32


def test_code_coupling_counts_differing_neighbours():
    # with 1 fF a boundary, the worst state has all 12 boundaries between on and off nodes:
    # bits 5..1 alternate and bit 0 follows bit 1, H and Q the other way; code 20 is the first
    assert floorplan.code_coupling(1.0) == (12.0, 20)
    assert floorplan.code_coupling(0.0) == (0.0, 0)


def test_loads_follow_the_units():
    f = floorplan.loads(gen_cap_bank.CX)
    node = f['node']
    # a wider block carries more wire in all, less per unit
    assert node['5a']['total_ff'] > node['4a']['total_ff'] > node['0']['total_ff']
    assert node['5a']['total_ff'] / 16 < node['0']['total_ff']
    # the two blocks of a bit see the same wire
    for k in '12345':
        assert abs(node[k + 'a']['total_ff'] - node[k + 'b']['total_ff']) < 1e-12
    # an offset cell's plate is cut back to one unit under the tank line
    assert abs(node['Q']['tank_ff'] - node['0']['tank_ff']) < 1e-12
    assert node['Q']['plate_um'] > node['H']['plate_um'] > node['0']['plate_um']
    # the column: 63 unit rows, two offset rows, 12 boundaries, less a MIM space and plus enclosures per block
    active, whole = floorplan.column_len()
    w, pitch, offset = floorplan.unit_cell()
    want = 63 * pitch + 2 * offset + 13 * (1.2 - 0.6) + 12 * 1.7
    assert abs(active - want) < 1e-9
    assert 10 < f['tank_ff'] < 25


def test_cmims_fit_their_rows_and_rules():
    for cell, (w, l) in gen_cap_bank.CX.items():
        assert w * l >= floorplan.MIM_AREA_MIN
        assert min(w, l) >= floorplan.MIM_MIN
        assert w <= floorplan.CX_W_MAX + 1e-9
        assert l <= (floorplan.OFFSET_MIM_L if cell in floorplan.OFFSET else floorplan.ROW_MIM_L) + 1e-9
    assert gen_cap_bank.CU[0] * gen_cap_bank.CU[1] >= floorplan.MIM_AREA_MIN
