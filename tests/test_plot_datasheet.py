"""plot_datasheet.py: the readers and conversions behind the datasheet's plots (no plotting here)."""
import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
CASES = os.path.join(HERE, 'cases', 'plot_datasheet')
SCRIPT = os.path.join(HERE, '..', 'scripts', 'plot_datasheet.py')
sys.path.insert(0, os.path.join(HERE, '..', 'scripts'))
sys.path.insert(0, os.path.join(HERE, '..', 'benches'))
import plot_datasheet as pd  # noqa: E402
import wavemeas as wm  # noqa: E402


def test_setting_from_code_bits_and_cells():
    waves = wm.read_wrdata(os.path.join(CASES, 'search_waves.txt'))
    setting = pd.setting_lsb(waves, 1.2)
    # 32 with both cells (reset), 37, 37 + half, 37 + half + quarter with levels off the rails, 63 + quarter
    assert setting.tolist() == [32.75, 37.0, 37.5, 37.75, 63.25]


def test_setting_needs_every_bit():
    waves = wm.read_wrdata(os.path.join(CASES, 'search_waves.txt'))
    del waves['v(xdut.quarter)']
    with pytest.raises(wm.MeasureError, match='quarter'):
        pd.setting_lsb(waves, 1.2)
    waves = wm.read_wrdata(os.path.join(CASES, 'search_waves.txt'))
    with pytest.raises(wm.MeasureError):
        pd.setting_lsb(waves, 0.0)


def test_anchored_frequency_known_answer():
    # a quarter of the capacitance doubles the frequency; four times halves it
    f = pd.anchored_frequency([50e-15, 200e-15, 800e-15], 200e-15, 8e9)
    assert f == pytest.approx([16e9, 8e9, 4e9], rel=1e-12)
    with pytest.raises(wm.MeasureError):
        pd.anchored_frequency([0.0, 200e-15], 200e-15, 8e9)


def test_lc_frequency_known_answer():
    # 1 nH with 1 pF: 1 / (2 pi sqrt(1e-21)) = 5.0329 GHz; 10 fF more lowers it by 0.5 %
    assert pd.lc_frequency(1e-12, 1e-9, 0.0) == pytest.approx(5.0329212e9, rel=1e-7)
    assert pd.lc_frequency(0.99e-12, 1e-9, 10e-15) == pytest.approx(5.0329212e9, rel=1e-7)
    with pytest.raises(wm.MeasureError):
        pd.lc_frequency(1e-12, -1e-9, 0.0)


def test_lc_fit_recovers_inductor_and_extra_capacitance():
    # three codes of a tank of 1.7 nH with 9 fF the bank does not hold
    c = np.array([197e-15, 207.5e-15, 217.7e-15])
    f = 1.0 / (2 * math.pi * np.sqrt(1.7e-9 * (c + 9e-15)))
    inductance, c_extra = pd.fit_lc(c, f)
    assert inductance == pytest.approx(1.7e-9, rel=1e-9)
    assert c_extra == pytest.approx(9e-15, rel=1e-6)


def test_lc_fit_refuses_rising_frequency_and_too_few_points():
    with pytest.raises(wm.MeasureError, match='does not fall'):
        pd.fit_lc([197e-15, 217e-15], [8.0e9, 8.1e9])
    with pytest.raises(wm.MeasureError):
        pd.fit_lc([197e-15], [8.0e9])
    with pytest.raises(wm.MeasureError):
        pd.fit_lc([197e-15, 197e-15], [8.0e9, 8.1e9])


def test_measured_trim_from_figures():
    figures = pd.read_figures(os.path.join(CASES, 'trim_run.log'))
    measured = pd.measured_trim(figures)
    # range up 2.5 % above 8000 MHz at code 0, down 2 % at code 63
    assert measured[0] == pytest.approx(8200e6)
    assert measured[32] == pytest.approx(8000e6)
    assert measured[63] == pytest.approx(7840e6)


def test_measured_trim_missing_figure_fails():
    figures = pd.read_figures(os.path.join(CASES, 'trim_run_missing.log'))
    with pytest.raises(wm.MeasureError, match='range_dn_pct'):
        pd.measured_trim(figures)
    with pytest.raises(wm.MeasureError, match='cannot read'):
        pd.read_figures(os.path.join(CASES, 'no_such.log'))


def write_bank(path, c0_ff=200.0, step_af=330.0):
    with open(path, 'w') as handle:
        handle.write('code c_ff dc_af\n')
        for code in range(64):
            handle.write(f'{code} {c0_ff + step_af * code / 1000:.6g} {step_af * code:.6g}\n')


def test_bank_codes_and_trim_curves(tmp_path):
    path = tmp_path / 'bank_codes.txt'
    write_bank(path)
    c = pd.read_bank_codes(str(path))
    assert c[0] == pytest.approx(200e-15)
    assert c[63] == pytest.approx(200e-15 + 63 * 330e-18)
    # the trim bench's state: both cells on, 0.25 fF on every code; a tank of 1.7 nH with 9 fF more
    offsets = 0.25e-15
    def tank(code):
        return 1.0 / (2 * math.pi * math.sqrt(1.7e-9 * (200e-15 + 330e-18 * code + offsets + 9e-15)))
    measured = {code: tank(code) for code in (0, 32, 63)}
    anchored, fitted, inductance, c_extra = pd.trim_curves(c, offsets, measured)
    assert inductance == pytest.approx(1.7e-9, rel=1e-6)
    assert c_extra == pytest.approx(9e-15, rel=1e-4)
    assert fitted[17] == pytest.approx(tank(17), rel=1e-9)
    # anchored at code 32 on the bank's capacitance alone: exact there, too wide a range elsewhere
    assert anchored[32] == pytest.approx(measured[32], rel=1e-12)
    c32 = 200e-15 + 32 * 330e-18 + offsets
    assert anchored[0] == pytest.approx(measured[32] * math.sqrt(c32 / (200e-15 + offsets)), rel=1e-9)
    assert anchored[0] > measured[0] and anchored[63] < measured[63]


def test_bank_codes_garbled_or_short_fail(tmp_path):
    with pytest.raises(wm.MeasureError, match='codes are not'):
        pd.read_bank_codes(os.path.join(CASES, 'bank_codes_short.txt'))
    with pytest.raises(wm.MeasureError, match='header'):
        pd.read_bank_codes(os.path.join(CASES, 'bank_codes_header.txt'))
    with pytest.raises(wm.MeasureError, match='cannot read'):
        pd.read_bank_codes(str(tmp_path / 'bank_codes.txt'))
    path = tmp_path / 'bank_codes.txt'
    write_bank(path)
    text = path.read_text().replace('\n40 ', '\n40 x', 1)
    path.write_text(text)
    with pytest.raises(wm.MeasureError, match='not a number'):
        pd.read_bank_codes(str(path))
    # whole and change disagreeing by a step
    write_bank(path)
    text = path.read_text().splitlines()
    fields = text[41].split()
    text[41] = f'{fields[0]} {float(fields[1]) + 0.33:.6g} {fields[2]}'
    path.write_text('\n'.join(text) + '\n')
    with pytest.raises(wm.MeasureError, match='disagree'):
        pd.read_bank_codes(str(path))


def test_model_points_and_curve():
    points, curve = pd.read_model_points(os.path.join(CASES, 'model'))
    assert points['dc_af'].tolist() == [-500, -250, 0, 250, 500]
    assert points['transistor_deg'][0] == pytest.approx(-17.9)
    assert points['model_deg'][-1] == pytest.approx(17.2)
    assert curve['model_deg'][4] == 0.0 and curve['dc_af'].size == 9


def test_model_points_garbled_unsorted_or_missing_fail(tmp_path):
    with pytest.raises(wm.MeasureError, match='not a number'):
        pd.read_model_points(os.path.join(CASES, 'model_garbled'))
    with pytest.raises(wm.MeasureError, match='does not rise'):
        pd.read_model_points(os.path.join(CASES, 'model_unsorted'))
    with pytest.raises(wm.MeasureError, match='cannot read'):
        pd.read_model_points(str(tmp_path))
    # a curve with the wrong header fails even beside good points
    shutil.copy(os.path.join(CASES, 'model', 'model_points.csv'), tmp_path)
    (tmp_path / 'model_curve.csv').write_text('dc_af,transistor_deg\n0,0\n1,1\n')
    with pytest.raises(wm.MeasureError, match='header'):
        pd.read_model_points(str(tmp_path))


def test_netlist_label(tmp_path):
    shutil.copy(os.path.join(CASES, 'cells_extracted.spice'), tmp_path / 'cells.spice')
    assert pd.netlist_label(str(tmp_path)) == 'ilo_pair extracted, other blocks schematic'
    shutil.copy(os.path.join(CASES, 'cells_schematic.spice'), tmp_path / 'cells.spice')
    assert pd.netlist_label(str(tmp_path)) == 'schematic'


def test_command_fails_on_missing_run(tmp_path):
    for args in (['search', str(tmp_path / 'none'), str(tmp_path / 'a.png')],
                 ['trim', str(tmp_path / 'none'), str(tmp_path), str(tmp_path / 'a.png')],
                 ['phase', os.path.join(CASES, 'model_garbled'), str(tmp_path / 'a.png')]):
        run = subprocess.run([sys.executable, SCRIPT, *args, '--commit', 'abc1234'],
                             capture_output=True, text=True)
        assert run.returncode == 1, run.stderr
        assert 'measurement failed' in run.stderr
        assert not (tmp_path / 'a.png').exists()
