"""Tank waveform measurement tests"""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import wavemeas  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
F_INJ = 8.23e9
STEP = 0.25e-12


def tone(delay=0.0, lead_deg=0.0, amplitude=0.5, cycles=40, frequency=F_INJ):
    time = np.arange(0.0, cycles / frequency, STEP)
    phase = 2 * math.pi * frequency * (time - delay) + math.radians(lead_deg)
    return time, amplitude * np.sin(phase)


def test_reference_ahead_by_quarter_reads_zero():
    time, detector = tone()
    _, reference = tone(lead_deg=90.0)
    value = wavemeas.residual_deg(time, detector, reference, F_INJ, 0.0, time[-1])
    assert abs(value) < 0.02


def test_detector_delayed_one_ps_reads_plus_2p96():
    time, detector = tone(delay=1e-12)
    _, reference = tone(lead_deg=90.0)
    value = wavemeas.residual_deg(time, detector, reference, F_INJ, 0.0, time[-1])
    assert value == pytest.approx(2.963, abs=0.02)


def test_detector_ahead_reads_negative():
    time, detector = tone(lead_deg=10.0)
    _, reference = tone(lead_deg=90.0)
    value = wavemeas.residual_deg(time, detector, reference, F_INJ, 0.0, time[-1])
    assert value == pytest.approx(-10.0, abs=0.02)


def test_residual_uses_rising_edges():
    # The reference rises a quarter period ahead; both fall together.
    time = np.arange(0.0, 40 / F_INJ, STEP)
    cycle = (time * F_INJ) % 1.0
    detector = np.where(cycle < 0.25, 1.0, -1.0)
    reference = np.where((cycle < 0.25) | (cycle >= 0.75), 1.0, -1.0)
    value = wavemeas.residual_deg(time, detector, reference, F_INJ, 0.0, time[-1])
    assert abs(value) < 0.5


def test_residual_wraps_to_half_circle():
    time, detector = tone(lead_deg=-200.0)
    _, reference = tone(lead_deg=90.0)
    value = wavemeas.residual_deg(time, detector, reference, F_INJ, 0.0, time[-1])
    assert value == pytest.approx(-160.0, abs=0.05)


def test_frequency_known_tone():
    time, value = tone(frequency=8.0e9)
    assert wavemeas.frequency(time, value, 0.0, time[-1]) == pytest.approx(8.0e9, rel=1e-5)


def test_swing_known_amplitude():
    time, value = tone(amplitude=0.6)
    assert wavemeas.swing_pp(time, value, 0.0, time[-1]) == pytest.approx(1.2, rel=1e-3)


def test_too_few_crossings_fail():
    time, detector = tone(cycles=15)
    _, reference = tone(cycles=15, lead_deg=90.0)
    with pytest.raises(wavemeas.MeasureError, match="need 20"):
        wavemeas.residual_deg(time, detector, reference, F_INJ, 0.0, time[-1])
    with pytest.raises(wavemeas.MeasureError):
        wavemeas.frequency(time, detector, 0.0, time[-1])


def test_window_limits_crossings():
    time, detector = tone(cycles=40)
    _, reference = tone(cycles=40, lead_deg=90.0)
    with pytest.raises(wavemeas.MeasureError):
        wavemeas.residual_deg(time, detector, reference, F_INJ, 0.0, 10 / F_INJ)


def test_worst_magnitude_either_order():
    assert wavemeas.worst_magnitude([3.0, -5.0]) == -5.0
    assert wavemeas.worst_magnitude([-5.0, 3.0]) == -5.0
    assert wavemeas.worst_magnitude([6.0, -5.0]) == 6.0


def test_smallest_either_order():
    assert wavemeas.smallest([0.4, 0.3]) == 0.3
    assert wavemeas.smallest([0.3, 0.4]) == 0.3


def test_pick_from_nothing_fails():
    with pytest.raises(wavemeas.MeasureError):
        wavemeas.worst_magnitude([])
    with pytest.raises(wavemeas.MeasureError):
        wavemeas.smallest([])


def test_read_wrdata_case():
    waves = wavemeas.read_wrdata(os.path.join(CASES, "wrdata_tones.txt"))
    assert set(waves) == {"time", "v(a)", "v(b)"}
    assert waves["time"].size == 201
    assert waves["v(b)"][0] == pytest.approx(1.0)


def test_read_wrdata_names_lower_case(tmp_path):
    path = tmp_path / "upper.txt"
    path.write_text(" time v(CS_P) v(Xdut.TRP)\n 0 0.5 -0.5\n 1e-12 0.6 -0.4\n")
    waves = wavemeas.read_wrdata(str(path))
    assert set(waves) == {"time", "v(cs_p)", "v(xdut.trp)"}
    assert waves["v(cs_p)"][1] == pytest.approx(0.6)
    assert waves["v(xdut.trp)"][0] == pytest.approx(-0.5)


def test_read_wrdata_repeated_time_keeps_last(tmp_path):
    path = tmp_path / "repeat.txt"
    path.write_text(" time v(a)\n 0 0.1\n 1e-12 0.2\n 1e-12 0.3\n 2e-12 0.4\n")
    waves = wavemeas.read_wrdata(str(path))
    assert list(waves["time"]) == [0.0, 1e-12, 2e-12]
    assert list(waves["v(a)"]) == [0.1, 0.3, 0.4]


def test_read_wrdata_time_backwards_fails(tmp_path):
    path = tmp_path / "backwards.txt"
    path.write_text(" time v(a)\n 0 0.1\n 2e-12 0.2\n 1e-12 0.3\n")
    with pytest.raises(wavemeas.MeasureError, match="backwards"):
        wavemeas.read_wrdata(str(path))


def test_read_run_gives_both_differences(tmp_path, monkeypatch):
    (tmp_path / "params.txt").write_text("f_inj = 8.2e9\n")
    (tmp_path / "waves.txt").write_text(
        " time v(DP) v(dn) v(rp) v(rn)\n 0 1.3 1.1 1.0 1.4\n 1e-12 1.2 1.25 1.5 0.9\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    params, waves, detector, reference = wavemeas.read_run(("v(dp)", "v(dn)"), ("v(rp)", "v(rn)"))
    assert params["f_inj"] == pytest.approx(8.2e9)
    assert list(detector) == pytest.approx([0.2, -0.05])
    assert list(reference) == pytest.approx([-0.4, 0.6])


def test_read_run_without_params_fails(tmp_path, monkeypatch):
    (tmp_path / "waves.txt").write_text(" time v(a) v(b)\n 0 1 0\n 1e-12 0 1\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(wavemeas.MeasureError, match="cannot read"):
        wavemeas.read_run(("v(a)", "v(b)"), ("v(a)", "v(b)"))


def test_read_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(wavemeas.MeasureError, match="cannot read"):
        wavemeas.read_wrdata(str(tmp_path / "absent.txt"))


def test_read_wrdata_garbled_fails():
    with pytest.raises(wavemeas.MeasureError, match="not a number"):
        wavemeas.read_wrdata(os.path.join(CASES, "wrdata_garbled.txt"))


def test_read_wrdata_ragged_fails():
    with pytest.raises(wavemeas.MeasureError, match="fields"):
        wavemeas.read_wrdata(os.path.join(CASES, "wrdata_ragged.txt"))


def test_read_wrdata_empty_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(wavemeas.MeasureError, match="no data"):
        wavemeas.read_wrdata(str(path))


def test_read_params_garbled_fails(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("f_inj = 8.2e9\nt_lock = soon\n")
    with pytest.raises(wavemeas.MeasureError, match="not a number"):
        wavemeas.read_params(str(path))


def test_read_params_known_values(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("f_inj = 8.2e9\n\nt_lock = 5.0e-08\n")
    assert wavemeas.read_params(str(path)) == {"f_inj": 8.2e9, "t_lock": 5.0e-08}


def strobed_settling(tau=5e-9, step=0.1, edges=(30e-9, 70e-9)):
    time = np.arange(0.0, 100e-9, 10e-12)
    value = np.where(time >= 10e-9, step * (1 - np.exp(-(time - 10e-9) / tau)), 0.0)
    strobe = np.zeros_like(time)
    for edge in edges:
        strobe[(time >= edge) & (time < edge + 2.5e-9)] = 1.2
    return time, strobe, value


def test_strobe_samples_read_settling_at_each_edge():
    time, strobe, value = strobed_settling()
    edges, at, drift = wavemeas.strobe_samples(time, strobe, value, 0.6, 5e-9)
    assert edges == pytest.approx([30e-9, 70e-9], abs=20e-12)
    # 0.1 (1 - e^-4) at 20 ns, and its rise over the 5 ns before
    assert at[0] == pytest.approx(0.1 * (1 - math.exp(-4)), rel=1e-3)
    assert drift[0] == pytest.approx(0.1 * (math.exp(-3) - math.exp(-4)), rel=1e-2)
    assert drift[1] == pytest.approx(0.1 * (math.exp(-11) - math.exp(-12)), abs=1e-6)


def test_strobe_samples_falling_settle_gives_negative_drift():
    time, strobe, value = strobed_settling(step=-0.1)
    _, at, drift = wavemeas.strobe_samples(time, strobe, value, 0.6, 5e-9)
    assert at[0] < 0 and drift[0] < 0


def test_strobe_samples_without_edges_fail():
    time, _, value = strobed_settling()
    with pytest.raises(wavemeas.MeasureError):
        wavemeas.strobe_samples(time, np.zeros_like(time), value, 0.6, 5e-9)
