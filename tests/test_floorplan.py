"""Floorplan wire loads: known answers from the kit's coefficients, typed in by hand."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), '..', 'scripts'))
import floorplan  # noqa: E402


def test_plate_known_answer():
    # 6.23 x 2.81 um of Metal5: 7.136 aF/um2 area and 27.527 aF/um on both long edges
    want = (7.136 * 6.23 * 2.81 + 27.527 * 2 * 2.81) * 1e-3
    assert abs(floorplan.plate_ff(6.23, 2.81) - want) < 1e-9
    assert abs(want - 0.2797) < 1e-3


def test_run_known_answer():
    # 3.0 um of 0.5 um Metal2 under a Metal4 shield: 23.122 aF/um2 and 36.335 aF/um a side
    assert abs(floorplan.run_ff(3.0) - (23.122 * 0.5 * 3 + 36.335 * 6) * 1e-3) < 1e-9


def test_unit_cell_rules():
    width, pitch, offset = floorplan.unit_cell()
    # Cu and the offset cells' Cx, each under a 1.64 um TopMetal1 line 1.64 um apart, inside 0.6 um of Metal5
    assert abs(width - (0.6 + 0.57 + 3.28 + 2.355 / 2 + 0.6)) < 1e-9
    assert abs(pitch - (1.37 + 1.2 + 0.24)) < 1e-9
    # the quarter cell's Cx is the tallest, as wide as the half cell's
    assert offset['Q'] > offset['H'] > pitch
    assert abs(offset['Q'] - (floorplan.CX_H['Q'] + 1.2 + 0.24)) < 1e-9


def test_loads_follow_the_units():
    f = floorplan.loads()
    node = f['node']
    # a wider bit carries more wire in all, less per unit (its run is shared)
    assert node['5']['total_ff'] > node['4']['total_ff'] > node['0']['total_ff']
    assert node['5']['total_ff'] / 32 < node['0']['total_ff']
    # 63 unit rows and the two offset cells' taller rows make the array's height
    w, h = f['array_um']
    assert abs(h - (63 * f['pitch_um'] + f['pitch_half_um'] + f['pitch_quarter_um'])) < 1e-9
    # each offset cell's node holds its own, longer strip
    assert node['Q']['strip_um'] > node['H']['strip_um'] > node['0']['strip_um']
    # the tank line grows with the array: about 0.1 fF/um of TopMetal2 over it
    assert 15 < f['tank_ff'] < 25


def test_offset_cells_fit_their_rows():
    # the generator's Cx of each offset cell fits the floorplan's row for it
    import gen_cap_bank
    for cell in ('H', 'Q'):
        w, l = gen_cap_bank.CX[cell]
        assert w <= floorplan.CX_MAX_W[cell] + 1e-9
        assert l <= floorplan.CX_H[cell] + 1e-9
