"""Residual over mismatch draws on the Adler pair model (model/residual_draws.py)"""

import json
import math
import os
import subprocess
import sys

import numpy
import pytest

ROOT = os.path.normpath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "model"))
import adler  # noqa: E402
import residual_draws  # noqa: E402
import search_model  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "model_params_tt.json")


def test_statistics_known_answer():
    spread = residual_draws.statistics([1.0, 2.0, 3.0, 4.0, 5.0])
    assert spread["mean"] == pytest.approx(3.0)
    assert spread["sigma"] == pytest.approx(math.sqrt(2.5))
    assert spread["low"] == pytest.approx(3.0 - 3 * math.sqrt(2.5))
    assert spread["high"] == pytest.approx(3.0 + 3 * math.sqrt(2.5))


@pytest.mark.parametrize("values, worst", [([5.0, -6.0], -6.0), ([-6.0, 5.0], -6.0), ([6.0, -5.0], 6.0),
                                           ([-5.0, 6.0], 6.0)])
def test_worst_keeps_its_sign_in_either_order(values, worst):
    assert residual_draws.statistics(values)["worst"] == worst


@pytest.mark.parametrize("values", [[1.0], [], [1.0, float("nan")], [1.0, float("inf")]])
def test_statistics_refuse_what_gives_no_spread(values):
    with pytest.raises(residual_draws.DrawError):
        residual_draws.statistics(values)


def test_draws_have_the_stated_sigmas():
    rng = numpy.random.default_rng(7)
    dies = [residual_draws.draw_mismatch(rng, 8.0e9) for _ in range(20000)]
    reference = numpy.std([die["reference_hz"] for die in dies])
    expected = 8.0e9 * math.hypot(500e-6, 0.5 * 0.01 / 3)
    assert reference == pytest.approx(expected, rel=0.03)
    assert numpy.std([die["multiplier_v"] for die in dies]) == pytest.approx(3.93e-3 / 6, rel=0.03)
    assert numpy.std([die["comparator_v"] for die in dies]) == pytest.approx(2.36e-3 / 3, rel=0.03)
    # Bit 5, 32 units: 0.09 x sqrt(32 / 63) LSB; bit 0 one unit
    assert numpy.std([die["errors"]["bit5"] for die in dies]) == pytest.approx(0.09 * math.sqrt(32 / 63), rel=0.03)
    assert numpy.std([die["errors"]["bit0"] for die in dies]) == pytest.approx(0.09 / math.sqrt(63), rel=0.03)
    # The worst step, 31 to 32: bit 5 against bits 0 to 4, 0.09 LSB
    steps = [die["errors"]["bit5"] - sum(die["errors"][f"bit{bit}"] for bit in range(5)) for die in dies]
    assert numpy.std(steps) == pytest.approx(0.09, rel=0.03)


class Fake:
    def __init__(self, residual, locked=True):
        self.code, self.half, self.residual_deg, self.locked = 32, 1, residual, locked


def test_each_draw_reaches_the_search_and_repeats_with_its_seed():
    data = search_model.load_parameters(CASE)
    seen = []

    def search(drawn, cmp_offset, errors):
        seen.append((drawn["params"]["f0_ref"], drawn["params"]["vph_off"], cmp_offset, errors["bit3"]))
        return Fake(0.0)

    residual_draws.run_draws(search, data, count=4, seed=3, report=lambda line: None)
    first = list(seen)
    seen.clear()
    residual_draws.run_draws(search, data, count=4, seed=3, report=lambda line: None)
    assert seen == first
    assert len({row[0] for row in first}) == 4
    assert all(row[0] != data["params"]["f0_ref"] and row[1] != 0.0 and row[2] != 0.0 for row in first)
    assert data["params"]["f0_ref"] == 8138.0e6


def test_too_few_draws_fail():
    with pytest.raises(residual_draws.DrawError):
        residual_draws.run_draws(lambda *args: Fake(0.0), search_model.load_parameters(CASE), count=1,
                                 report=lambda line: None)


def test_draws_on_the_model(tmp_path):
    # Rounding leaves at most 0.25 LSB: asin(0.25 x 6.6 / 30) = 3.15 deg, plus offsets and steps
    data = search_model.load_parameters(CASE)
    osdi = adler.compile_model(str(tmp_path / "osdi"))

    def search(drawn, cmp_offset, errors):
        return search_model.search(osdi, drawn, str(tmp_path / "run"), cmp_offset=cmp_offset, errors=errors)

    rows = residual_draws.run_draws(search, data, count=6, report=lambda line: None)
    assert all(row["locked"] for row in rows)
    assert all(abs(row["residual"]) < 4.5 for row in rows)
    assert len({row["code"] for row in rows}) > 1


def test_command_fails_on_garbled_parameters(tmp_path):
    with open(CASE) as handle:
        raw = json.load(handle)
    raw["f_lsb_hz"] = None
    path = tmp_path / "params.json"
    path.write_text(json.dumps(raw))
    result = subprocess.run([sys.executable, os.path.join(ROOT, "model", "residual_draws.py"), "--params", str(path),
                             "--folder", str(tmp_path / "run")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "f_lsb_hz" in result.stderr
