"""The model bench's decks, measurements and fit, on waveforms of known answer"""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import adler  # noqa: E402
import model_bench as mb  # noqa: E402

ENV = {"SIGNOFF_HEADER": "/h.spice", "SIGNOFF_NETLIST": "/n.spice", "SIGNOFF_DIR": "/d", "SIGNOFF_VDD": "1.2",
       "SIGNOFF_CORNER": "tt"}

# A pair of known answer: the detector at 8.1 GHz, the reference 0.5 MHz above; K 20 kHz/aF,
# lock ranges 30 and 36 MHz, 6 MHz a code; each tank 25 deg behind its tone beside Adler's lag
F_DET, F_REF, K, FL_DET, FL_REF, F_LSB, NETWORK = 8.1e9, 8.1005e9, 20e3, 30e6, 36e6, 6e6, 25.0
F_PRE = 8.1001e9
STEP = 1e-12


def write_run(folder, f_det, f_ref, params, lag_det=None, lag_ref=None, f_tone=None, before=None):
    """waves.txt with both tanks (and the tones) as sines over the run's window, and params.txt."""
    os.makedirs(folder, exist_ok=True)
    start = mb.T_END - mb.FREE_WINDOW - 2e-9
    if before is not None:
        start = mb.T_CHANGE - mb.FREE_WINDOW - 2e-9
    time = np.arange(start, mb.T_END, STEP)
    tone = f_tone or F_PRE

    def wave(freq, lag):
        phase = 2 * math.pi * freq * time - math.radians(lag or 0.0)
        return 0.5 * np.sin(phase)

    tdp = wave(f_det, lag_det)
    if before is not None:
        # The reference at its code-40 frequency before the change, at code 32 after it
        trp = np.where(time < mb.T_CHANGE, 0.5 * np.sin(2 * math.pi * before * time),
                       0.5 * np.sin(2 * math.pi * f_ref * time))
    else:
        trp = wave(f_ref, None if lag_ref is None else lag_ref - 90.0)
    tone_d = 0.5 * np.sin(2 * math.pi * tone * time)
    tone_r = 0.5 * np.sin(2 * math.pi * tone * time + math.pi / 2)
    zero = np.zeros_like(time)
    columns = [time, tdp, zero, trp, zero, tone_d, zero, tone_r, zero]
    header = "time v(tdp) v(tdn) v(trp) v(trn) v(sinjp) v(sinjn) v(sinjqp) v(sinjqn)"
    np.savetxt(os.path.join(folder, "waves.txt"), np.column_stack(columns), header=header, comments="")
    with open(os.path.join(folder, "params.txt"), "w") as handle:
        for name, value in params.items():
            handle.write(f"{name} = {value!r}\n")


def known_pair(root, caps=(-500, 0, 500), fl_det=FL_DET):
    """Every run's folder for the known pair."""
    folders = {}

    def lag(detuning, f_lock):
        return NETWORK + adler.adler_lag_deg(detuning, f_lock)

    def add(name, **kwargs):
        folders[name] = os.path.join(root, name)
        write_run(folders[name], **kwargs)

    add("free_0", f_det=F_DET, f_ref=F_REF * 1.001, params={"t_change": mb.T_CHANGE})
    add("free_500", f_det=F_DET - 500 * K, f_ref=F_REF * 1.001, params={"t_change": mb.T_CHANGE})
    add("free_ref", f_det=F_DET * 1.001, f_ref=F_REF, before=F_REF - 8 * F_LSB, params={"t_change": mb.T_CHANGE})
    for name, delta in (("slope_lo", -3e6), ("slope_hi", 3e6)):
        tone = F_PRE + delta
        add(name, f_det=tone, f_ref=tone, f_tone=tone, lag_det=lag(tone - F_DET, fl_det),
            lag_ref=lag(tone - F_REF, FL_REF), params={"t_change": mb.T_CHANGE, "f_pre": F_PRE, "f_inj": tone})
    for cap in caps:
        name = f"cap_{'m' if cap < 0 else 'p'}{abs(cap)}"
        add(name, f_det=F_PRE, f_ref=F_PRE, f_tone=F_PRE, lag_det=lag(F_PRE - F_DET + K * cap, fl_det),
            lag_ref=lag(F_PRE - F_REF, FL_REF), params={"t_change": mb.T_CHANGE, "f_pre": F_PRE, "f_inj": F_PRE})
    folders["pd"] = os.path.join(root, "pd")
    os.makedirs(folders["pd"])
    with open(os.path.join(folders["pd"], "params.txt"), "w") as handle:
        gain = 0.2 * math.sin(math.radians(mb.PD_LAG_DEG))
        handle.write(f"tau = 2e-9\nvph_lag = {0.001 + gain}\nvph_lead = {0.001 - gain}\nvph_quad = 0.001\n")
    return folders


def test_fit_recovers_the_known_pair(tmp_path):
    params, f_lsb, points, _ = mb.fit(known_pair(str(tmp_path)))
    assert params["k_hz_per_af"] == pytest.approx(K, rel=0.01)
    assert params["f0_det"] == pytest.approx(F_DET, abs=2e3)
    assert params["f0_ref"] == pytest.approx(F_REF, abs=2e3)
    assert f_lsb == pytest.approx(F_LSB, rel=0.01)
    assert params["fl_det"] == pytest.approx(FL_DET, rel=0.01)
    assert params["fl_ref"] == pytest.approx(FL_REF, rel=0.01)
    assert params["kpd"] == pytest.approx(0.2, rel=1e-3)
    assert params["vph_off"] == pytest.approx(0.001)
    assert params["tau"] == pytest.approx(2e-9)
    # +500 aF lowers the detector by 10 MHz: it lags more, and the residual reads positive
    expected = adler.adler_lag_deg(F_PRE - F_DET + 10e6, FL_DET) - adler.adler_lag_deg(F_PRE - F_DET, FL_DET)
    assert points[500] == pytest.approx(expected, abs=0.05)
    assert points[-500] < 0 < points[500]
    assert points[0] == 0.0
    # The port asymmetry is what the centre holds beyond both lags: none here but the 90 deg quarter
    assert params["phi_port"] == pytest.approx(0.0, abs=0.05)


def test_fit_sees_a_wider_lock_range(tmp_path):
    params, _, points, _ = mb.fit(known_pair(str(tmp_path), fl_det=45e6))
    assert params["fl_det"] == pytest.approx(45e6, rel=0.01)
    narrow, _, narrow_points, _ = mb.fit(known_pair(str(tmp_path / "narrow")))
    assert points[500] < narrow_points[500]


def test_unlocked_run_fails(tmp_path):
    folders = known_pair(str(tmp_path))
    # The reference 40 MHz off the tone in the centre run: beating, not locked
    write_run(folders["cap_p0"], f_det=F_PRE, f_ref=F_PRE + 40e6, f_tone=F_PRE, lag_det=NETWORK, lag_ref=NETWORK,
              params={"t_change": mb.T_CHANGE, "f_pre": F_PRE, "f_inj": F_PRE})
    with pytest.raises(adler.ModelError, match="not locked"):
        mb.fit(folders)


def test_a_step_that_raises_the_detector_fails(tmp_path):
    folders = known_pair(str(tmp_path))
    write_run(folders["free_500"], f_det=F_DET + 500 * K, f_ref=F_REF * 1.001, params={"t_change": mb.T_CHANGE})
    with pytest.raises(adler.ModelError, match="did not lower"):
        mb.fit(folders)


def test_missing_waves_fail(tmp_path):
    folders = known_pair(str(tmp_path))
    os.remove(os.path.join(folders["slope_hi"], "waves.txt"))
    with pytest.raises(Exception, match="cannot read"):
        mb.fit(folders)


def test_decks_carry_each_runs_change():
    runs = mb.pair_runs(acq=True)
    assert set(runs) >= {"free_0", "free_500", "free_ref", "slope_lo", "slope_hi", "acq_lo", "acq_hi",
                         "cap_m500", "cap_m250", "cap_p0", "cap_p250", "cap_p500"}
    assert "acq_lo" not in mb.pair_runs(acq=False)
    deck = {name: mb.pair_deck(name, run, ENV, 1.2, 0.115) for name, run in runs.items()}
    assert "Ibr VDD ibr 20u\n" in deck["free_0"] and "Vb5 sb5 0 0\n" in deck["free_0"]
    assert "Vb5 sb5 0 1.2\n" in deck["cap_p0"]
    assert "Ibd VDD ibd 0\n" in deck["free_ref"] and "Vb3 sb3 0 1.2\n" in deck["free_ref"]
    assert "alter vstep dc = 500" in deck["free_500"] and "alter vinjp" not in deck["free_500"]
    assert "let fnew = finj + -3e+06" in deck["slope_lo"]
    assert "alter vstep dc = -500" in deck["cap_m500"]
    assert "alter vacq dc = 1.2" in deck["acq_hi"] and "let fnew = finj + 2e+07" in deck["acq_hi"]
    assert "alter vstep" not in deck["cap_p0"] and "fnew" not in deck["cap_p0"]


def test_tone_step_keeps_phase():
    # The deck's delay for the new tone: the phase at the change is the old tone's
    f_old, f_new, t_pre, t_change = 8.1e9, 8.103e9, 40e-9, 60e-9
    delay = t_change - f_old * (t_change - t_pre) / f_new
    assert f_new * (t_change - delay) == pytest.approx(f_old * (t_change - t_pre), rel=1e-12)
    assert "let tdel = tchange - finj * (tchange - tpre) / fnew" in mb.TONE_STEP


def test_pd_deck_steps_lag_lead_quadrature():
    deck = mb.pd_deck(ENV)
    assert "PWL(0 10.0 3e-08 10.0 3.001e-08 -10.0 6e-08 -10.0 6.001e-08 0)" in deck
    assert deck.index("meas tran vlag") < deck.index("meas tran vlead") < deck.index("meas tran vquad")
    assert "meas tran t63 when vphd=$&v63 fall=1 from=$&tlead" in deck
    assert "tran 2p $&tend 0 2p" in deck and "let tend = 9e-08" in deck


def test_pd_time_constant_outside_its_step_fails(tmp_path):
    with open(tmp_path / "params.txt", "w") as handle:
        handle.write("tau = 4e-8\nvph_lag = 0.03\nvph_lead = -0.03\nvph_quad = 0\n")
    with pytest.raises(adler.ModelError, match="time constant"):
        mb.measure_pd(str(tmp_path))


def test_not_run_by_signoff_fails(monkeypatch):
    for name in ENV:
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(adler.ModelError, match="not run by signoff"):
        mb.environment()


def test_injection_level_is_the_shared_one():
    assert mb.injection_level() == pytest.approx(0.115)


def test_kicks_are_seeded_and_end():
    deck = mb.pair_deck("free_0", mb.pair_runs()["free_0"], ENV, 1.2, 0.115)
    assert not [line for line in deck.splitlines() if "trrandom(" in line]
    assert mb.kicks() == mb.kicks()
    line = next(line for line in deck.splitlines() if line.startswith("Ikickd"))
    values = [float(x) for x in line[line.index("(") + 1:line.index(")")].split()]
    times, currents = values[0::2], values[1::2]
    assert times[-1] == pytest.approx(mb.KICK_END + mb.KICK_STEP) and currents[-1] == 0.0
    assert np.std(currents[:-1]) == pytest.approx(mb.KICK_RMS, rel=0.05)
