"""Tests of the noise estimate"""
import csv
import math
import os
import shutil
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), '..', 'benches'))
import noise_estimate as ne  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), 'cases', 'noise_post')
ROOT = os.path.join(os.path.dirname(__file__), '..')


# Phase noise formulas

def test_free_phase_noise_against_a_noisy_oscillator():
    # A van der Pol tank (L = C = 1, amplitude 1) with a white noise current, integrated in time:
    # the spread of the phase grows as h t / 2, where h = S_phi (2 pi f)^2 is the formula's
    # one-sided density of the frequency noise
    print('integrating 1500 noisy oscillators')
    rng = np.random.default_rng(1)
    si, amp, g1 = 1e-3, 1.0, 0.1
    g3 = 4 * g1 / (3 * amp ** 2)
    dt, steps, runs = 0.05, 20000, 1500
    v = np.full(runs, amp)
    il = np.zeros(runs)
    angle = np.zeros(runs)
    last = np.arctan2(il, v)
    for _ in range(steps):
        il += dt * v
        v += dt * (-il + g1 * v - g3 * v ** 3) + math.sqrt(si / 2 * dt) * rng.standard_normal(runs)
        now = np.arctan2(il, v)
        angle += (now - last + math.pi) % (2 * math.pi) - math.pi
        last = now
    spread = np.var(angle)
    h = ne.free_phase_noise(si, 1.0, amp, 1.0) * (2 * math.pi) ** 2
    expected = h / 2 * steps * dt
    print(f'phase variance {spread:.4f} rad^2, formula {expected:.4f}')
    assert 0.85 < spread / expected < 1.18


def test_locked_phase_noise_is_flat_inside_the_lock_range():
    si, cap, amp, f_lock = 4e-23, 220e-15, 0.55, 33e6
    flat = si / (2 * cap ** 2 * amp ** 2 * (2 * math.pi * f_lock) ** 2)
    for fm in (1.0, 100.0, 1e4):
        assert ne.locked_phase_noise(si, cap, amp, f_lock, fm) == pytest.approx(flat, rel=1e-6)
    assert ne.locked_phase_noise(si, cap, amp, f_lock, f_lock) == pytest.approx(
        ne.free_phase_noise(si, cap, amp, f_lock) / 2, rel=1e-9)


def test_leeson_form():
    # Tank loss alone: L(f) = S_phi / 2 = (4 k T R / A^2) (f0 / (2 Q f))^2
    kt4, f0, r, q, amp, fm = 1.66e-20, 8e9, 1200.0, 10.0, 0.5, 1e6
    cap = q / (2 * math.pi * f0 * r)
    leeson = kt4 * r / amp ** 2 * (f0 / (2 * q * fm)) ** 2
    assert ne.free_phase_noise(kt4 / r, cap, amp, fm) / 2 == pytest.approx(leeson, rel=1e-9)


def test_pair_factor_gives_one_plus_gamma():
    # Current-limited swing A = (2 / pi) I R: the switching pair adds gamma times the tank's own noise
    i_tail, r, gm = 1e-3, 1000.0, 5e-3
    amp = 2 / math.pi * i_tail * r
    factor = ne.pair_factor(i_tail, amp, gm)
    assert factor == pytest.approx(0.4, rel=1e-9)
    assert factor * gm / 2 == pytest.approx(1 / r, rel=1e-9)
    assert ne.pair_factor(i_tail, 0.01, gm) == 1.0


def test_tail_factor_from_a_switched_tone():
    # A tail tone at 2 f0 + df, commutated by the pair (half of it, square wave), gives quadrature
    # sidebands at f0 +- df; their power against a white source's is the factor
    n, periods = 64, 256
    t = np.arange(n * periods) / n
    w0, dw = 2 * math.pi, 2 * math.pi / 16
    current = 0.5 * np.sign(np.cos(w0 * t)) * np.cos((2 * w0 + dw) * t)

    def cosine(w):
        return 2 * np.mean(current * np.cos(w * t))
    upper, lower = cosine(w0 + dw), cosine(w0 - dw)
    print(f'upper {upper:.4f}, lower {lower:.4f}')
    assert (upper - lower) ** 2 == pytest.approx(ne.TAIL_FACTOR, rel=0.02)


def test_tank_capacitance():
    assert ne.tank_capacitance(1e10 / (2 * math.pi), 1e-9) == pytest.approx(1e-11, rel=1e-12)


# Device shares from the deck's files

def test_post_groups_each_device():
    figures = ne.post(CASES)
    expected = {'si_det_pair_pa2hz': 18, 'si_det_injection_pa2hz': 6, 'si_det_bank_pa2hz': 1,
                'si_det_inductor_pa2hz': 4, 'si_det_other_pa2hz': 2.01,
                'si_ref_pair_pa2hz': 0.01, 'si_ref_injection_pa2hz': 1, 'si_ref_bank_pa2hz': 0,
                'si_ref_inductor_pa2hz': 0, 'si_ref_other_pa2hz': 30,
                'gm_pair_det_ms': 2.5, 'gm_pair_ref_ms': 1.0,
                'vph_100hz_bias_pct': 36, 'vph_100hz_pd_pct': 64, 'vph_100hz_sf_pct': 0,
                'ict_100hz_core_pct': 50, 'ict_100hz_bias_pct': 50}
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-6, abs=1e-9), name


def test_post_fails_when_the_devices_miss_the_total(tmp_path):
    shutil.copytree(CASES, tmp_path, dirs_exist_ok=True)
    text = open(tmp_path / 'noise_det.txt').read().replace('onoise_spectrum = 5.5686623528e-12',
                                                           'onoise_spectrum = 7.0e-12')
    (tmp_path / 'noise_det.txt').write_text(text)
    with pytest.raises(ne.NoiseError):
        ne.post(str(tmp_path))


def test_post_fails_on_a_missing_or_garbled_file(tmp_path):
    shutil.copytree(CASES, tmp_path, dirs_exist_ok=True)
    (tmp_path / 'op_devices.txt').write_text(open(tmp_path / 'op_devices.txt').read().replace('0.00300000', 'oops'))
    with pytest.raises(ne.NoiseError):
        ne.post(str(tmp_path))
    os.remove(tmp_path / 'noise_vph.txt')
    assert ne.main(['post', str(tmp_path)]) == 1


# The estimate from a record

def base_values():
    values = dict.fromkeys(ne.NEEDED, 0.0)
    values.update({'f0_det': 1e4 / (2 * math.pi), 'f0_ref': 1e4 / (2 * math.pi), 'swing_det': 1000,
                   'swing_ref': 1000, 'itail_det': 0.5, 'itail_ref': 0.5, 'gm_det': 2.5, 'gm_ref': 2.5,
                   'kpd': 0.25, 'sf_gain': 0.8})
    return values


def test_estimate_tank_known_answer():
    # 1 pA^2/Hz into 10 pF at 0.5 V, locked at 1e8 rad/s: 2e-18 rad^2/Hz, over 1000 Hz 4.47e-8 rad
    values = base_values()
    values['si_det'] = 1.0
    parts, total = ne.estimate(values, 1e-9, 1e8 / (2 * math.pi), 0.0344, 1.0, 1001.0)
    assert parts['tank_det']['rad'] == pytest.approx(math.sqrt(2e-15), rel=1e-6)
    assert parts['tank_ref']['rad'] == 0
    assert total['af'] == pytest.approx(math.sqrt(2e-15) / math.radians(0.0344), rel=1e-6)


def test_estimate_pair_is_scaled_and_tail_added():
    values = base_values()
    values.update({'si_det': 30.0, 'pair_det': 20.0, 'stail_det': 10.0})
    parts, _ = ne.estimate(values, 1e-9, 1e7, 0.0344, 1.0, 1001.0)
    factor = 4 * 0.5e-3 / (math.pi * 0.5 * 2.5e-3)
    expected = 10.0 + factor * 20.0 + 16 / (9 * math.pi ** 2) * 10.0
    assert parts['tank_det']['si'] == pytest.approx(expected * 1e-24, rel=1e-9)


def test_estimate_pushing_and_output_known_answer():
    # 1000 Hz/uA times 100 nA is 100 Hz; over a 10 MHz lock range 1e-5 rad, 0.01666 aF at 0.0344 deg/aF.
    # 20 uV at VPH over 0.25 V/rad times 0.8 is 1e-4 rad
    values = base_values()
    values.update({'push': 1000.0, 'ict_lf': 100.0, 'vph_lf': 20.0})
    parts, total = ne.estimate(values, 1e-9, 1e7, 0.0344, 1.0, 1001.0)
    assert parts['pushing']['rad'] == pytest.approx(1e-5, rel=1e-9)
    assert parts['pushing']['af'] == pytest.approx(0.016656, rel=1e-3)
    assert parts['pd_lf']['rad'] == pytest.approx(1e-4, rel=1e-9)
    assert total['rad'] == pytest.approx(math.hypot(1e-5, 1e-4), rel=1e-9)
    values['push'] = -1000.0
    parts, _ = ne.estimate(values, 1e-9, 1e7, 0.0344, 1.0, 1001.0)
    assert parts['pushing']['rad'] == pytest.approx(1e-5, rel=1e-9)


def test_estimate_multiplier_gm_stage_counts_a_quarter():
    # 10 nV/rtHz on a 0.5 V tank: 2 v^2 / A^2 = 8e-16 rad^2/Hz, a quarter of it over 1000 Hz
    values = base_values()
    values['vn_pd_det'] = 10.0
    parts, _ = ne.estimate(values, 1e-9, 1e7, 0.0344, 1.0, 1001.0)
    assert parts['pd_rf_det']['rad'] == pytest.approx(math.sqrt(8e-16 / 4 * 1000), rel=1e-9)


def write_values(path, values, drop=None, garble=None):
    with open(path, 'w', newline='') as fh:
        out = csv.writer(fh)
        out.writerow(['row', 'where', 'value', 'unit', 'netlist'])
        for key, row in ne.NEEDED.items():
            if key == drop:
                continue
            value = 'n/a' if key == garble else repr(values[key])
            out.writerow([row, 'tt', value, '', 'schematic'])


def test_record_reads_every_figure(tmp_path):
    values = base_values()
    values['push'] = 1234.5
    write_values(tmp_path / 'values.csv', values)
    found = ne.read_record(str(tmp_path / 'values.csv'), 'tt')
    assert found['push'] == 1234.5
    assert found['kpd'] == 0.25


def test_record_missing_or_garbled_fails(tmp_path):
    write_values(tmp_path / 'values.csv', base_values(), drop='ict_lf')
    with pytest.raises(ne.NoiseError):
        ne.read_record(str(tmp_path / 'values.csv'), 'tt')
    write_values(tmp_path / 'values.csv', base_values(), garble='kpd')
    with pytest.raises(ne.NoiseError):
        ne.read_record(str(tmp_path / 'values.csv'), 'tt')
    code = ne.main(['estimate', '--values', str(tmp_path / 'none.csv'), '--f-lock-mhz', '33', '--sens-deg', '0.0344',
                    str(tmp_path / 'noise.md')])
    assert code == 1
    assert not os.path.exists(tmp_path / 'noise.md')


def test_every_row_the_estimate_reads_is_the_records():
    # The row names in NEEDED are those the record prints: its own rows and the multiplier's gain row
    with open(os.path.join(ROOT, 'records', 'noise.toml')) as fh:
        text = fh.read()
    for key, row in ne.NEEDED.items():
        assert row == 'pd_gain' or f'name = "{row}"' in text, key
