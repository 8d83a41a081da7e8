"""Tone scan on the Adler pair model (model/tone_scan.py)"""

import json
import os
import subprocess
import sys

import pytest

ROOT = os.path.normpath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "model"))
import adler  # noqa: E402
import search_model  # noqa: E402
import tone_scan  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "model_params_tt.json")


class Fake:
    """A search result that is DC inside (low, high) MHz."""

    def __init__(self, locked):
        self.locked = locked
        self.code, self.half, self.quarter, self.vph_swing = 32, 1, 1, 0.0 if locked else 0.3
        self.residual_deg = 0.0


def span(low, high):
    return lambda tone: Fake(low < tone < high)


@pytest.mark.parametrize("low, high", [(-23.3, 31.7), (-31.7, 23.3), (-5.05, 4.1)])
def test_edges_found_to_the_resolution(low, high):
    found_low, found_high, results = tone_scan.scan(span(low, high), report=lambda line: None)
    assert low < found_low <= low + tone_scan.RESOLUTION
    assert high - tone_scan.RESOLUTION <= found_high < high
    assert min(results) == tone_scan.START
    # Steps of the stated size from the start, then the halvings
    steps = sorted(t for t in results if (t - tone_scan.START) % tone_scan.STEP == 0)
    assert all(b - a == tone_scan.STEP for a, b in zip(steps, steps[1:]))


def test_scan_stops_after_the_first_span():
    # A second span further up is never reached: the user centres on the first
    runs = []

    def run(tone):
        runs.append(tone)
        return Fake(-20 < tone < 20 or 100 < tone < 140)

    low, high, _ = tone_scan.scan(run, report=lambda line: None)
    assert (low, high) == pytest.approx((-20, 20), abs=tone_scan.RESOLUTION)
    assert max(runs) == 20


def test_a_start_inside_the_span_fails():
    with pytest.raises(tone_scan.ScanError):
        tone_scan.scan(span(-400, 20), report=lambda line: None)


def test_no_span_fails():
    with pytest.raises(tone_scan.ScanError):
        tone_scan.scan(span(500, 520), report=lambda line: None)


def test_a_span_that_does_not_close_fails():
    with pytest.raises(tone_scan.ScanError):
        tone_scan.scan(span(-20, 1000), report=lambda line: None)


@pytest.mark.parametrize("step, resolution", [(31.0, 0.25), (0.0, 0.25), (10.0, 10.0), (10.0, 0.0)])
def test_bad_steps_fail(step, resolution):
    with pytest.raises(tone_scan.ScanError):
        tone_scan.scan(span(-20, 20), step=step, resolution=resolution, report=lambda line: None)


def test_scan_on_the_model(tmp_path):
    # The test case's sense ranges are 30 MHz: the span lies inside +-30 MHz, centred within 2 MHz
    data = search_model.load_parameters(CASE)
    osdi = adler.compile_model(str(tmp_path / "osdi"))
    low, high, results = tone_scan.scan(
        lambda tone: search_model.search(osdi, data, str(tmp_path / "run"), dtone=tone),
        start=-60.0, step=10.0, resolution=2.0, report=lambda line: None)
    assert -30 < low < -24 and 24 < high < 30
    assert abs((low + high) / 2) < 2
    assert not results[-60.0].locked and results[0.0].locked


def test_command_fails_on_garbled_parameters(tmp_path):
    with open(CASE) as handle:
        raw = json.load(handle)
    raw["params"]["fl_det"] = "thirty"
    path = tmp_path / "params.json"
    path.write_text(json.dumps(raw))
    result = subprocess.run([sys.executable, os.path.join(ROOT, "model", "tone_scan.py"), "--params", str(path),
                             "--folder", str(tmp_path / "run")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "fl_det" in result.stderr


@pytest.mark.parametrize("environment, option", [({}, ["--baseline-af", "-100"]),
                                                 ({}, ["--baseline-af", "20000"])])
def test_command_fails_on_a_bad_baseline(tmp_path, environment, option):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "model", "tone_scan.py"), "--params", CASE,
                             "--folder", str(tmp_path / "run")] + option, capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_CORNER="tt", **environment))
    assert result.returncode != 0
    assert "baseline" in result.stderr
