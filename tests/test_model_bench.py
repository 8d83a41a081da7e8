"""The model bench's decks, windows, measurements and fit, on waveforms of known answer"""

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


def write_run(folder, run, states, params):
    """waves.txt with both tanks (and the tones) as sines over each window of the run, and params.txt.

    states: window name -> (f_det, lag_det, f_ref, lag_ref, f_tone); a lag of None is a free-running tank.
    """
    os.makedirs(folder, exist_ok=True)
    spans, _ = mb.windows(run)
    rows = []
    for name, (start, stop) in spans.items():
        f_det, lag_det, f_ref, lag_ref, f_tone = states[name]
        time = np.arange(start - 0.2e-9, stop + STEP / 2, STEP)
        tdp = 0.5 * np.sin(2 * math.pi * f_det * time - math.radians(lag_det or 0.0))
        trp = 0.5 * np.sin(2 * math.pi * f_ref * time - math.radians(-90.0 if lag_ref is None else lag_ref - 90.0))
        tone_d = 0.5 * np.sin(2 * math.pi * f_tone * time)
        tone_r = 0.5 * np.sin(2 * math.pi * f_tone * time + math.pi / 2)
        zero = np.zeros_like(time)
        rows.append(np.column_stack([time, tdp, zero, trp, zero, tone_d, zero, tone_r, zero]))
    header = "time v(tdp) v(tdn) v(trp) v(trn) v(sinjp) v(sinjn) v(sinjqp) v(sinjqn)"
    np.savetxt(os.path.join(folder, "waves.txt"), np.vstack(rows), header=header, comments="")
    with open(os.path.join(folder, "params.txt"), "w") as handle:
        for name, value in params.items():
            handle.write(f"{name} = {value!r}\n")


def known_pair(root, fl_det=FL_DET, runs=None):
    """Every run's folder for the known pair, and the runs they hold."""
    runs = runs or mb.pair_runs()

    def lag(detuning, f_lock):
        return NETWORK + adler.adler_lag_deg(detuning, f_lock)

    def locked(cap=0.0, tone=0.0):
        f_tone = F_PRE + tone
        return (f_tone, lag(f_tone - F_DET + K * cap, fl_det), f_tone, lag(f_tone - F_REF, FL_REF), f_tone)

    states = {
        "free_0": (F_DET, None, F_REF + 200e6, None, F_PRE),
        "free_500": (F_DET - 500 * K, None, F_REF + 200e6, None, F_PRE),
        "ref_32": (F_DET * 1.001, None, F_REF, None, F_PRE),
        "ref_40": (F_DET * 1.001, None, F_REF - 8 * F_LSB, None, F_PRE),
        "slope_hi": locked(tone=3e6),
        "slope_lo": locked(tone=-3e6),
    }
    for cap in mb.CAPS_AF:
        states[f"cap_{'m' if cap < 0 else 'p'}{abs(cap)}"] = locked(cap=cap)
    folders = {}
    for name, run in runs.items():
        folders[name] = os.path.join(root, name)
        params = {"t_pre": mb.T_PRE}
        if run["tone"]:
            params["f_pre"] = F_PRE
            params.update({f"f_inj_{item['name']}": states[item["name"]][4] for item in run["steps"]})
        write_run(folders[name], run, states, params)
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
    assert sorted(points) == sorted(mb.CAPS_AF)
    # The port asymmetry is what the centre holds beyond both lags: none here but the 90 deg quarter
    assert params["phi_port"] == pytest.approx(0.0, abs=0.05)


def test_fit_sees_a_wider_lock_range(tmp_path):
    params, _, points, _ = mb.fit(known_pair(str(tmp_path), fl_det=45e6))
    assert params["fl_det"] == pytest.approx(45e6, rel=0.01)
    narrow, _, narrow_points, _ = mb.fit(known_pair(str(tmp_path / "narrow")))
    assert points[500] < narrow_points[500]


def test_fit_reads_the_windows_in_either_order(tmp_path):
    # The locked sequence run backwards gives the same fit: each window is read by its name
    runs = mb.pair_runs()
    backwards = dict(runs, locked=dict(runs["locked"], steps=runs["locked"]["steps"][::-1]))
    forward = mb.fit(known_pair(str(tmp_path / "forward"), runs=runs), runs)
    reverse = mb.fit(known_pair(str(tmp_path / "reverse"), runs=backwards), backwards)
    # Alike to within the sampling of the known waves (1 ps at other times)
    for name in ("k_hz_per_af", "fl_det", "fl_ref", "phi_port"):
        assert reverse[0][name] == pytest.approx(forward[0][name], rel=1e-4, abs=1e-3)
    assert reverse[2] == pytest.approx(forward[2], abs=1e-3)


def test_acquisition_run_gives_its_ranges(tmp_path):
    runs = mb.pair_runs(acq=True)
    folders = known_pair(str(tmp_path), runs={name: run for name, run in runs.items() if name != "acq"})
    # Acquisition mode: lock ranges 90 and 100 MHz, the tone 20 MHz either side
    states = {}
    for name, tone in (("acq_lo", -20e6), ("acq_hi", 20e6)):
        f_tone = F_PRE + tone
        states[name] = (f_tone, NETWORK + adler.adler_lag_deg(f_tone - F_DET, 90e6), f_tone,
                        NETWORK + adler.adler_lag_deg(f_tone - F_REF, 100e6), f_tone)
    folders["acq"] = str(tmp_path / "acq")
    write_run(folders["acq"], runs["acq"], states,
              {"f_pre": F_PRE, "f_inj_acq_lo": F_PRE - 20e6, "f_inj_acq_hi": F_PRE + 20e6})
    params = mb.fit(folders, runs)[0]
    assert params["fl_det_acq"] == pytest.approx(90e6, rel=0.01)
    assert params["fl_ref_acq"] == pytest.approx(100e6, rel=0.01)
    assert params["fl_det"] == pytest.approx(FL_DET, rel=0.01)


def test_unlocked_window_fails(tmp_path):
    runs = mb.pair_runs()
    folders = known_pair(str(tmp_path))
    # The reference 40 MHz off the tone in the centre window: beating, not locked
    states = {name: (F_PRE, NETWORK, F_PRE, NETWORK, F_PRE) for name in mb.windows(runs["locked"])[0]}
    states["cap_p0"] = (F_PRE, NETWORK, F_PRE + 40e6, NETWORK, F_PRE)
    params = {"f_pre": F_PRE, **{f"f_inj_{name}": F_PRE for name in states}}
    write_run(folders["locked"], runs["locked"], states, params)
    with pytest.raises(adler.ModelError, match="cap_p0: reference .* not locked"):
        mb.fit(folders)


def test_a_step_that_raises_the_detector_fails(tmp_path):
    runs = mb.pair_runs()
    folders = known_pair(str(tmp_path))
    write_run(folders["free_500"], runs["free_500"],
              {"free_500": (F_DET + 500 * K, None, F_REF + 200e6, None, F_PRE),
               "ref_40": (F_DET * 1.001, None, F_REF - 8 * F_LSB, None, F_PRE)}, {"t_pre": mb.T_PRE})
    with pytest.raises(adler.ModelError, match="did not lower"):
        mb.fit(folders)


def test_missing_waves_fail(tmp_path):
    folders = known_pair(str(tmp_path))
    os.remove(os.path.join(folders["locked"], "waves.txt"))
    with pytest.raises(Exception, match="cannot read"):
        mb.fit(folders)


def test_missing_tone_figure_fails(tmp_path):
    folders = known_pair(str(tmp_path))
    path = os.path.join(folders["locked"], "params.txt")
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("f_inj_slope_hi")]
    with open(path, "w") as handle:
        handle.writelines(lines)
    with pytest.raises(Exception, match="f_inj_slope_hi"):
        mb.fit(folders)


def test_a_run_cut_short_fails(tmp_path):
    runs = mb.pair_runs()
    folders = known_pair(str(tmp_path))
    # Waves that end before the last window: the slope windows' states written one hold early
    short = dict(runs["locked"], steps=runs["locked"]["steps"][:-1])
    states = {name: (F_PRE, NETWORK, F_PRE, NETWORK, F_PRE) for name in mb.windows(short)[0]}
    write_run(folders["locked"], short, states, {"f_pre": F_PRE, **{f"f_inj_{name}": F_PRE for name in states}})
    with pytest.raises(adler.ModelError, match="before its last window"):
        mb.fit(folders)


def test_windows_follow_the_steps():
    runs = mb.pair_runs()
    spans, end = mb.windows(runs["locked"])
    names = [item["name"] for item in runs["locked"]["steps"]]
    assert names == ["cap_m500", "cap_m250", "cap_p0", "cap_p250", "cap_p500", "slope_hi", "slope_lo"]
    # The first window after the tone's acquisition, each later one SETTLE after its change
    assert spans["cap_m500"] == pytest.approx((mb.T_PRE + mb.ACQUIRE, mb.T_PRE + mb.ACQUIRE + mb.WINDOW))
    for before, after in zip(names, names[1:]):
        assert spans[after][0] - spans[before][1] == pytest.approx(mb.SETTLE)
    assert end == pytest.approx(spans["slope_lo"][1])
    # 20 cycles at 8.1 GHz fit each window
    assert mb.WINDOW * 8.1e9 > mb.wm.MIN_CYCLES + 2
    free, free_end = mb.windows(runs["free_500"])
    assert free["free_500"] == pytest.approx((mb.T_PRE, mb.T_PRE + mb.FREE_WINDOW))
    assert free["ref_40"] == pytest.approx((free["free_500"][1] + mb.REF_SETTLE,
                                            free["free_500"][1] + mb.REF_SETTLE + mb.REF_WINDOW))
    # Each free window holds the periods it reads at 8.0 GHz and more
    assert mb.FREE_WINDOW * 8.0e9 > mb.WINDOWS["det"][1] + 2 and mb.REF_WINDOW * 8.0e9 > mb.WINDOWS["ref"][1] + 2
    # The two free runs share every time: they differ only by the 500 aF and the code they move to
    assert [v for v in mb.windows(runs["free_0"])[0].values()] == list(free.values())
    assert mb.windows(runs["free_0"])[1] == free_end


def test_decks_carry_each_runs_change():
    runs = mb.pair_runs(acq=True)
    assert set(runs) == {"free_0", "free_500", "locked", "acq"}
    assert "acq" not in mb.pair_runs(acq=False)
    deck = {name: mb.pair_deck(name, run, ENV, 1.2, 0.115) for name, run in runs.items()}
    assert "Vb5 sb5 0 0\n" in deck["free_0"] and "Vstep step 0 0\n" in deck["free_0"]
    assert "Vstep step 0 500\n" in deck["free_500"] and "alter vinjp" not in deck["free_500"]
    free = deck["free_500"]
    assert "alter vb5 dc = 1.2\nalter vb3 dc = 1.2\nalter ibd dc = 0\nresume" in free
    assert "alter vb5 dc = 1.2\nalter vb3 dc = 0\nalter ibd dc = 0\nresume" in deck["free_0"]
    assert "Vb5 sb5 0 1.2\n" in deck["locked"] and "Vstep step 0 0\n" in deck["locked"]
    locked = deck["locked"]
    # The changes in the sequence's order, each behind its stop
    order = [locked.index(text) for text in ("alter vstep dc = -500", "alter vstep dc = -250", "alter vstep dc = 0",
                                              "alter vstep dc = 250", "alter vstep dc = 500",
                                              "let fnew = fpre + 3e+06", "let fnew = fpre + -3e+06")]
    assert order == sorted(order)
    assert locked.count("\nresume") == locked.count("stop when time") == 7
    assert "alter vacq" not in locked
    assert "alter vacq dc = 1.2" in deck["acq"] and "let fnew = fpre + -2e+07" in deck["acq"]
    assert "let fnew = fpre + 2e+07" in deck["acq"]
    # Each window's tone is written beside the waves
    for name in mb.windows(runs["locked"])[0]:
        assert f'echo "f_inj_{name} = $&finj" >> params.txt' in locked


def test_tone_step_keeps_phase():
    # The deck's new delay at each step: the tone's phase at the step is the old tone's
    f_pre, at_on = 8.1e9, 12e-9
    delay, f_old = at_on + 0.03e-9, f_pre
    for at, offset in ((50e-9, 3e6), (90e-9, -3e6), (130e-9, 2e7)):
        f_new = f_pre + offset
        new_delay = at - f_old * (at - delay) / f_new
        assert f_new * (at - new_delay) == pytest.approx(f_old * (at - delay), rel=1e-12)
        delay, f_old = new_delay, f_new
    assert "let tdel = {at} - finj * ({at} - tdel) / fnew" in mb.TONE_STEP


def test_tone_comes_on_between_where_both_tanks_lock():
    # The prefix's arithmetic in Python: the tone's rising crossing that each tank wants, less its
    # lag at lock, and the tone on at their mean, at a rising crossing after the prefix
    f, t_pre, lag = 8.1e9, 12e-9, mb.LOCK_LAG_DEG
    period = 1 / f
    for t_last, t_ref in ((11.0e-9, 11.0e-9 + 0.8 * period), (11.0e-9, 11.0e-9 + 0.6 * period)):
        apart = t_ref + 0.25 / f - t_last
        apart -= math.floor(apart * f + 0.5) / f
        delay = t_last - lag / 360 / f + apart / 2
        delay += math.ceil((t_pre - delay) * f) / f
        assert t_pre <= delay < t_pre + period
        # Each tank's lag behind its tone (the reference's a quarter ahead) once the tone is on
        det = ((t_last - delay) * f * 360) % 360
        ref = ((t_ref - (delay - period / 4)) * f * 360) % 360
        assert (det - lag + 180) % 360 - 180 == pytest.approx(-((ref - lag + 180) % 360 - 180), abs=1e-6)
        assert abs((det - lag + 180) % 360 - 180) <= 90
    assert "let tdel = tlast - {lag} / 360 / fpre + apart / 2" in mb.PREFIX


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


def test_kicks_are_fixed_pulses():
    deck = mb.pair_deck("free_0", mb.pair_runs()["free_0"], ENV, 1.2, 0.115)
    assert not [line for line in deck.splitlines() if "trrandom(" in line]
    assert mb.kicks() == mb.kicks()
    starts = {}
    for name in ("Ikickr", "Ikickd"):
        line = next(line for line in deck.splitlines() if line.startswith(name))
        values = [float(x) for x in line[line.index("(") + 1:line.index(")")].split()]
        times, currents = values[0::2], values[1::2]
        assert currents[0] == currents[-1] == 0.0
        assert np.trapezoid(currents, times) == pytest.approx(mb.KICK_CHARGE, rel=1e-3)
        starts[name] = times[1]
    # The reference first, the detector a quarter period later: ref leads as it does when locked
    assert starts["Ikickd"] - starts["Ikickr"] == pytest.approx(0.25 / 8.13e9, rel=1e-3)
    assert starts["Ikickr"] == pytest.approx(mb.T_KICK)
