"""Trim search on the Adler pair model (model/search_model.py)"""

import copy
import json
import math
import os
import shutil
import subprocess
import sys
import types

import pytest

ROOT = os.path.normpath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "model"))
import adler  # noqa: E402
import search_model  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "model_params_tt.json")


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    return adler.compile_model(str(tmp_path_factory.mktemp("osdi")))


@pytest.fixture
def data():
    return search_model.load_parameters(CASE)


def with_null(data, null_lsb):
    """The test case with the reference moved so that the pair's null sits at null_lsb."""
    moved = copy.deepcopy(data)
    moved["params"]["f0_ref"] = data["params"]["f0_det"] + data["f_lsb_hz"] * (null_lsb - 32.75)
    return moved


# The sequence against the RTL

def rtl_trace(tmp_path, null_hundredths, acq_hundredths=0, sense_hundredths=0):
    """rtl/sar_trim.sv with tb/trim_plant.sv in Icarus: the outputs after each of 60 edges."""
    iverilog = shutil.which("iverilog") or "/usr/local/bin/iverilog"
    vvp = shutil.which("vvp") or "/usr/local/bin/vvp"
    image = tmp_path / "trace.vvp"
    if not image.exists():
        subprocess.run([iverilog, "-g2012", "-Wall", "-o", str(image), os.path.join(ROOT, "rtl", "sar_trim.sv"),
                        os.path.join(ROOT, "tb", "trim_plant.sv"),
                        os.path.join(ROOT, "tests", "cases", "sar_trim_trace_tb.sv")], check=True)
    out = subprocess.run([vvp, "-n", str(image), f"+null={null_hundredths}", f"+acq={acq_hundredths}",
                          f"+sense={sense_hundredths}"], check=True, capture_output=True, text=True).stdout
    rows = []
    for line in out.splitlines():
        if line.startswith("edge "):
            words = line.split()
            rows.append(tuple(int(words[index]) for index in (3, 5, 7, 9, 11, 13)))
    assert len(rows) == 60, out
    return rows


def model_trace(null_hundredths, acq_hundredths=0, sense_hundredths=0):
    """search_model.SarTrim with trim_plant's comparator rule, after each of 60 edges."""
    logic = search_model.SarTrim()
    cmp = 0
    rows = []
    for _ in range(60):
        logic.edge(cmp)
        if logic.strobe:
            trim = 100 * logic.code + 50 * logic.half + 25 * logic.quarter
            offset = acq_hundredths if logic.acq else sense_hundredths
            cmp = int(trim < null_hundredths + offset)
        rows.append((logic.code, logic.half, logic.quarter, logic.acq, logic.strobe, logic.done))
    return rows


@pytest.mark.parametrize("null, acq, sense", [
    (3296, 0, 0), (2080, 0, 0), (-100, 0, 0), (6490, 0, 0), (575, 0, 0), (4130, 0, 0),
    (3296, 120, -40), (1810, -200, 30), (6300, 250, 0),
])
def test_sequence_follows_the_rtl_edge_by_edge(tmp_path_factory, null, acq, sense):
    folder = tmp_path_factory.getbasetemp() / "rtl_trace"
    folder.mkdir(exist_ok=True)
    assert model_trace(null, acq, sense) == rtl_trace(folder, null, acq, sense)


def test_done_at_edge_53_after_eight_strobes():
    rows = model_trace(3296)
    assert [row[5] for row in rows].index(1) + 1 == 53
    assert sum(row[4] for row in rows) == 8
    assert sum(row[4] for row in rows if row[3]) == 4


# Trim setting to the reference's offset

def test_reference_offset_known_values():
    assert search_model.reference_offset_mhz(32, 1, 1, 6.6e6) == pytest.approx(0.0)
    assert search_model.reference_offset_mhz(33, 1, 1, 6.6e6) == pytest.approx(-6.6)
    assert search_model.reference_offset_mhz(32, 0, 1, 6.6e6) == pytest.approx(3.3)
    assert search_model.reference_offset_mhz(32, 1, 0, 6.6e6) == pytest.approx(1.65)
    assert search_model.reference_offset_mhz(0, 0, 0, 6.6e6) == pytest.approx(32.75 * 6.6)
    assert search_model.reference_offset_mhz(63, 1, 1, 6.6e6) == pytest.approx(-31 * 6.6)


def test_reference_offset_with_step_errors():
    # Bit 0 0.1 LSB heavy: code 33 moves 1.1 LSB; bit 5 0.2 LSB light: 31 sits 0.8 below the reset setting
    errors = dict(bit0=0.1, bit5=-0.2)
    assert search_model.reference_offset_mhz(33, 1, 1, 1e6, errors) == pytest.approx(-1.1)
    assert search_model.reference_offset_mhz(31, 1, 1, 1e6, errors) == pytest.approx(0.7)
    assert search_model.reference_offset_mhz(32, 1, 1, 1e6, errors) == pytest.approx(0.0)


@pytest.mark.parametrize("code, half, quarter, errors", [
    (64, 1, 1, None), (-1, 0, 0, None), (32, 2, 1, None), (32.0, 1, 1, None), (32, 1, 1, dict(bit6=0.1)),
])
def test_reference_offset_refuses_bad_settings(code, half, quarter, errors):
    with pytest.raises(search_model.SearchError):
        search_model.reference_offset_mhz(code, half, quarter, 6.6e6, errors)


# Whole searches on the model

@pytest.mark.parametrize("null, code, half", [(5.8, 5, 1), (20.3, 20, 0), (45.8, 45, 1), (60.3, 60, 0)])
def test_search_ends_at_the_null(osdi, tmp_path, data, null, code, half):
    result = search_model.search(osdi, with_null(data, null), str(tmp_path))
    assert (result.code, result.half, result.quarter) == (code, half, 1)
    # 0.05 LSB left: asin(0.05 x 6.6 / 30) = 0.63 deg, the reference above the null reads positive
    assert result.residual_deg == pytest.approx(math.degrees(math.asin(0.05 * 6.6 / 30)), abs=0.1)
    assert result.locked
    assert result.done_s == pytest.approx(262.5e-9)


def test_test_case_ends_at_mid_code(osdi, tmp_path, data):
    # Reference 1.4 MHz above the detector: null at 32.96, setting 32.75, asin(1.4 / 30) = 2.67 deg
    result = search_model.search(osdi, data, str(tmp_path))
    assert result.trim_lsb == 32.75
    assert result.residual_deg == pytest.approx(2.675, abs=0.05)


@pytest.mark.parametrize("sign, trim", [(1, 33.25), (-1, 32.25)])
def test_comparator_offset_moves_the_code_its_way(osdi, tmp_path, data, sign, trim):
    # kpd sin(asin(0.4 x 6.6 / 30)) moves the sense null by 0.4 LSB (up when positive) and the
    # acquisition null by 2 LSB (150 MHz range), inside the fine window: null 32.8 reads 33.2 or 32.4
    offset = sign * 0.25 * 0.4 * 6.6 / 30
    result = search_model.search(osdi, with_null(data, 32.8), str(tmp_path), cmp_offset=offset)
    assert result.trim_lsb == trim
    assert result.residual_deg == pytest.approx(math.degrees(math.asin((32.8 - trim) * 6.6 / 30)), abs=0.2)


def test_multiplier_offset_acts_as_the_comparators(osdi, tmp_path, data):
    moved = with_null(data, 32.8)
    moved["params"]["vph_off"] = -0.25 * 0.4 * 6.6 / 30
    assert search_model.search(osdi, moved, str(tmp_path)).trim_lsb == 32.25


def test_large_offset_leaves_the_fine_window(osdi, tmp_path, data):
    # One sense LSB of offset is five in acquisition (150 against 30 MHz): the coarse search ends at
    # 36 for a null at 33.8, and the fine window (34 to 41) keeps its floor, 34.25
    result = search_model.search(osdi, with_null(data, 32.8), str(tmp_path), cmp_offset=0.25 * 6.6 / 30)
    assert [trial["code"] for trial in result.trials if trial["acq"]] == [32, 48, 40, 36]
    assert result.trim_lsb == 34.25


def test_bit_error_moves_the_setting(osdi, tmp_path, data):
    # Bit 5 a whole LSB light: the reset setting is 31.75 LSB, so a null 2.45 LSB below it sits at 29.3
    # and the search ends one LSB lower than with a true bit 5 (30.25)
    result = search_model.search(osdi, with_null(data, 30.3), str(tmp_path), errors=dict(bit5=-1.0))
    assert result.trim_lsb == 29.25


def test_far_tone_beats(osdi, tmp_path, data):
    result = search_model.search(osdi, data, str(tmp_path), dtone=-300.0)
    assert not result.locked
    assert result.vph_swing > search_model.SWING_SHARE * data["params"]["kpd"]


# Parameters: the model bench's file, checked

def garble(key, value):
    with open(CASE) as handle:
        raw = json.load(handle)
    if key in search_model.adler.PARAMETERS:
        if value is None:
            del raw["params"][key]
        else:
            raw["params"][key] = value
    elif value is None:
        del raw[key]
    else:
        raw[key] = value
    return raw


@pytest.mark.parametrize("key, value", [
    ("kpd", None), ("kpd", -0.25), ("kpd", "0.25"), ("fl_det", 0.0), ("tau", float("nan")),
    ("f0_ref", 9.0e9), ("phi_port", 120.0), ("f_tone", True), ("code", 31), ("code", None), ("f_lsb_hz", -6.6e6),
    ("f_lsb_hz", 2e8), ("corner", ""), ("extra", 1.0),
])
def test_garbled_parameters_fail(tmp_path, key, value):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(garble(key, value)))
    with pytest.raises(search_model.SearchError):
        search_model.load_parameters(str(path))


def test_unknown_parameter_fails(tmp_path):
    raw = garble("kpd", 0.25)
    raw["params"]["kdp"] = 0.25
    path = tmp_path / "params.json"
    path.write_text(json.dumps(raw))
    with pytest.raises(search_model.SearchError):
        search_model.load_parameters(str(path))


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "params.json"
    path.write_text('{"corner": "tt", "params": {')
    with pytest.raises(search_model.SearchError):
        search_model.load_parameters(str(path))
    with pytest.raises(search_model.SearchError):
        search_model.load_parameters(str(tmp_path / "none.json"))


def test_parameters_for_another_corner_fail(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "fast")
    with pytest.raises(search_model.SearchError):
        search_model.corner_parameters(CASE)


def test_no_parameters_and_no_run_folder_fail(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(search_model.SearchError):
        search_model.corner_parameters(None)


def test_missing_model_bench_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setitem(sys.modules, "model_bench", None)
    with pytest.raises(search_model.SearchError):
        search_model.corner_parameters(None)


def test_model_bench_is_asked_for_the_run_folder(monkeypatch, tmp_path):
    with open(CASE) as handle:
        raw = {key: value for key, value in json.load(handle).items() if not key.startswith("_")}
    asked = []
    bench = types.ModuleType("model_bench")
    bench.fit_parameters = lambda folder: asked.append(folder) or raw
    monkeypatch.setitem(sys.modules, "model_bench", bench)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert search_model.corner_parameters(None)["params"]["fl_det"] == 30e6
    assert asked == [str(tmp_path)]
    bench.fit_parameters = lambda folder: dict(raw, code=33)
    with pytest.raises(search_model.SearchError):
        search_model.corner_parameters(None)


def test_command_fails_on_garbled_parameters(tmp_path):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(garble("fl_ref", None)))
    result = subprocess.run([sys.executable, os.path.join(ROOT, "model", "search_model.py"), "--params", str(path),
                             "--folder", str(tmp_path / "run")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "fl_ref" in result.stderr


def test_command_prints_the_setting(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "model", "search_model.py"), "--params", CASE,
                             "--folder", str(tmp_path)], capture_output=True, text=True, env=dict(os.environ,
                                                                                                  SIGNOFF_CORNER=""))
    assert result.returncode == 0, result.stderr
    assert "trim_lsb = 32.75" in result.stdout
    assert "locked = 1" in result.stdout


def test_numpy_numbers_are_taken():
    import numpy
    with open(CASE) as handle:
        raw = {key: value for key, value in json.load(handle).items() if not key.startswith("_")}
    raw["params"] = {key: numpy.float64(value) for key, value in raw["params"].items()}
    raw["code"] = numpy.int64(32)
    raw["f_lsb_hz"] = numpy.float32(6.6e6)
    checked = search_model.check_parameters(raw)
    assert checked["params"]["kpd"] == 0.25 and type(checked["params"]["kpd"]) is float
