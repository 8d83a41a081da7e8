"""The Adler pair model: its equations, its fit, and runs of model/ilo_pair.va in ngspice

Adler's equation for an oscillator locked to a tone, its phase lag phi behind the injection:

    d(phi)/dt = 2 pi (f_tone - f_free) - 2 pi f_L sin(phi)

A locked oscillator settles at sin(phi) = (f_tone - f_free) / f_L. The pair's residual is the
detector's lag less the reference's, plus a constant port asymmetry.
"""

import math
import os
import re
import shutil
import subprocess

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
SOURCE = os.path.join(ROOT, "model", "ilo_pair.va")

# Parameters of model/ilo_pair.va, in its units
PARAMETERS = ("f_tone", "f0_det", "f0_ref", "k_hz_per_af", "fl_det", "fl_ref", "fl_det_acq", "fl_ref_acq",
              "phi_port", "kpd", "vph_off", "tau")
# Inputs, in the model's units: aF, MHz, MHz, 0 (sense) to 1 (acquisition)
INPUTS = ("dcs", "dtone", "dref", "acq")


class ModelError(Exception):
    """A model run or a fit that cannot give an answer."""


def adler_lag_deg(detuning, f_lock):
    """Locked phase lag, deg, for a tone f_tone - f_free = detuning away; fails outside the range."""
    if not f_lock > 0:
        raise ModelError(f"lock range {f_lock} is not positive")
    ratio = detuning / f_lock
    if abs(ratio) >= 1:
        raise ModelError(f"detuning {detuning:.4g} Hz is outside the lock range {f_lock:.4g} Hz")
    return math.degrees(math.asin(ratio))


def beat_hz(detuning, f_lock):
    """Beat frequency of an oscillator outside its lock range."""
    if abs(detuning) <= f_lock:
        raise ModelError(f"detuning {detuning:.4g} Hz is inside the lock range {f_lock:.4g} Hz")
    return math.sqrt(detuning ** 2 - f_lock ** 2)


def fit_lock_range(dphi_deg, delta, detuning0):
    """Lock range from the phase slope at the centre.

    Two locked runs with the tone at detuning0 - delta and detuning0 + delta from the free-running
    frequency lag by phi- and phi+; dphi_deg = phi+ - phi-. Solves
    asin((detuning0 + delta)/f_L) - asin((detuning0 - delta)/f_L) = dphi for f_L (bisection).
    """
    if not delta > 0:
        raise ModelError(f"tone offset {delta} is not positive")
    if not 0 < dphi_deg < 180:
        raise ModelError(f"phase step {dphi_deg:.3f} deg is not a lag between 0 and 180 deg")
    target = math.radians(dphi_deg)
    far = abs(detuning0) + delta

    def step(f_lock):
        return math.asin((detuning0 + delta) / f_lock) - math.asin((detuning0 - delta) / f_lock)

    # The step falls as f_L grows: from its largest at f_L = far to 0
    low, high = far * (1 + 1e-12), far * 1e6
    if step(low) < target:
        raise ModelError(f"phase step {dphi_deg:.3f} deg is larger than any lock range gives")
    if step(high) > target:
        raise ModelError(f"phase step {dphi_deg:.3g} deg is too small to fit")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if step(middle) > target:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def compile_model(folder):
    """Compile model/ilo_pair.va with OpenVAF into folder; return the .osdi path."""
    tool = shutil.which("openvaf")
    if tool is None:
        raise ModelError("openvaf is not on PATH")
    os.makedirs(folder, exist_ok=True)
    target = os.path.join(folder, "ilo_pair.osdi")
    result = subprocess.run([tool, SOURCE, "-o", target], capture_output=True, text=True)
    if result.returncode != 0 or not os.path.isfile(target):
        raise ModelError(f"openvaf failed on {SOURCE}:\n{result.stdout}{result.stderr}")
    return target


def model_card(name, params):
    """A .model line for ilo_pair; every parameter must be given."""
    missing = [key for key in PARAMETERS if key not in params]
    unknown = [key for key in params if key not in PARAMETERS]
    if missing or unknown:
        raise ModelError(f"model parameters missing {missing}, unknown {unknown}")
    values = " ".join(f"{key}={params[key]:.12g}" for key in PARAMETERS)
    return f".model {name} ilo_pair {values}"


PRINTED = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def run_ngspice(deck, folder):
    """Run deck (text) in folder with ngspice in batch; return the 'name = number' lines it printed."""
    tool = shutil.which("ngspice")
    if tool is None:
        raise ModelError("ngspice is not on PATH")
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "model.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    result = subprocess.run([tool, "-b", path], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "model.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    text = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^\s*Error|fatal|failed", text, re.M | re.I):
        raise ModelError(f"ngspice failed on {path} (log in {folder}/model.log)")
    printed = {}
    for line in result.stdout.splitlines():
        match = PRINTED.match(line)
        if match:
            printed[match.group(1).lower()] = float(match.group(2))
    return printed


def deck_head(osdi, params, pwl, initial, stop, tstep):
    """A model deck's lines up to its transient: the card, each input's PWL, the instance, its
    initial phases and VPH, and a transient of stop seconds at tstep from them (uic)."""
    lines = ["* Adler pair model run (written by model/adler.py)", model_card("adler", params)]
    for name in INPUTS:
        points = " ".join(f"{t:.9g} {v:.9g}" for t, v in pwl[name])
        lines.append(f"V{name} {name} 0 PWL({points})")
    lines.append("Nadler dcs dtone dref acq phd phr res vph adler")
    lines.append(f".ic v(phd)={initial[0]:.12g} v(phr)={initial[1]:.12g} v(vph)={initial[2]:.12g}")
    lines.append(".control")
    lines.append(f"pre_osdi {osdi}")
    lines.append("set num_threads=1")
    lines.append(f"tran {tstep:.6g} {stop:.9g} 0 {tstep:.6g} uic")
    return lines


def phase_deck(osdi, params, steps, hold, tstep=0.05e-9, initial=(0.0, 0.0)):
    """A transient of the model through a list of input steps.

    steps: list of dicts of input values (dcs aF, dtone MHz, dref MHz, acq 0 or 1), each held for
    hold seconds; the deck prints res_I, phd_I, phr_I and vph_I at the end of step I.
    """
    if not steps:
        raise ModelError("no steps to run")
    names = INPUTS
    for step in steps:
        unknown = [name for name in step if name not in names]
        if unknown:
            raise ModelError(f"unknown model inputs {unknown}")
    pwl = {name: [] for name in names}
    for index, step in enumerate(steps):
        for name in names:
            value = step.get(name, 0.0)
            start = index * hold
            # 10 ps edges: the model has no bandwidth of its own above its Adler time constant
            pwl[name] += [(start + (1e-11 if index else 0.0), value), (start + hold, value)]
    lines = deck_head(osdi, params, pwl, (initial[0], initial[1], 0.0), len(steps) * hold, tstep)
    for index in range(len(steps)):
        at = (index + 1) * hold - tstep
        for node in ("res", "phd", "phr", "vph"):
            lines.append(f"meas tran {node}_{index} find v({node}) at={at:.9g}")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def run_steps(osdi, params, steps, hold, folder, tstep=0.05e-9):
    """Run phase_deck and return, for each step, its res (deg), phd and phr (rad) and vph (V)."""
    printed = run_ngspice(phase_deck(osdi, params, steps, hold, tstep=tstep), folder)
    out = []
    for index in range(len(steps)):
        row = {}
        for node in ("res", "phd", "phr", "vph"):
            key = f"{node}_{index}"
            if key not in printed:
                raise ModelError(f"the model run printed no {key} (log in {folder}/model.log)")
            row[node] = printed[key]
        out.append(row)
    return out


def wrap_deg(angle):
    """An angle in deg wrapped to -180 up to 180: an oscillator that slipped has whole turns in its phase."""
    if not math.isfinite(angle):
        raise ModelError(f"angle {angle} is not finite")
    return (angle + 180.0) % 360.0 - 180.0


def timed_deck(osdi, params, steps, holds, tstep=0.05e-9, initial=(0.0, 0.0, 0.0), times=(), windows=()):
    """A transient of the model through input steps of their own lengths, from a given state.

    steps: list of input dicts as in phase_deck, step I held for holds[I] seconds. initial: phd and
    phr (rad) and vph (V) at time 0, so a run can continue where another ended. The deck prints
    res, phd, phr and vph at the end of the last step (NODE_end), at each of times (NODE_tJ), and
    the least and greatest vph and res over each (start, stop) of windows (vphmin_wK, vphmax_wK,
    resmin_wK, resmax_wK).
    """
    if not steps:
        raise ModelError("no steps to run")
    if len(holds) != len(steps):
        raise ModelError(f"{len(steps)} steps but {len(holds)} hold times")
    if any(not hold > 2e-11 for hold in holds):
        raise ModelError(f"a hold time is not above the 10 ps input edge: {holds}")
    if len(initial) != 3 or not all(math.isfinite(value) for value in initial):
        raise ModelError(f"initial state {initial} is not three finite numbers (phd, phr, vph)")
    for step in steps:
        unknown = [name for name in step if name not in INPUTS]
        if unknown:
            raise ModelError(f"unknown model inputs {unknown}")
    starts = [sum(holds[:index]) for index in range(len(holds))]
    stop = sum(holds)
    for at in times:
        if not 0 < at <= stop:
            raise ModelError(f"probe time {at:.4g} s is outside the run (0 to {stop:.4g} s)")
    for start, end in windows:
        if not 0 <= start < end <= stop:
            raise ModelError(f"window {start:.4g} to {end:.4g} s is not inside the run (0 to {stop:.4g} s)")

    # Inputs as PWL sources, 10 ps edges at each step's start
    pwl = {name: [] for name in INPUTS}
    for index, step in enumerate(steps):
        for name in INPUTS:
            value = step.get(name, 0.0)
            start = starts[index] + (1e-11 if index else 0.0)
            pwl[name] += [(start, value), (starts[index] + holds[index], value)]
    lines = deck_head(osdi, params, pwl, initial, stop, tstep)

    # Values at the end, at each probe time, and extremes over each window
    for node in ("res", "phd", "phr", "vph"):
        lines.append(f"meas tran {node}_end find v({node}) at={stop:.12g}")
    for index, at in enumerate(times):
        for node in ("res", "phd", "phr", "vph"):
            lines.append(f"meas tran {node}_t{index} find v({node}) at={at:.12g}")
    for index, (start, end) in enumerate(windows):
        for node in ("vph", "res"):
            lines.append(f"meas tran {node}min_w{index} min v({node}) from={start:.12g} to={end:.12g}")
            lines.append(f"meas tran {node}max_w{index} max v({node}) from={start:.12g} to={end:.12g}")
            # meas adds the time of the extreme to its line, so print each value again bare
            lines.append(f"print {node}min_w{index} {node}max_w{index}")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def run_timed(osdi, params, steps, holds, folder, tstep=0.05e-9, initial=(0.0, 0.0, 0.0), times=(), windows=()):
    """Run timed_deck; return {"end": values, "times": [values at each time], "windows": [extremes]}.

    Values are res (deg), phd and phr (rad) and vph (V); extremes are vph_min, vph_max, res_min and
    res_max over each window.
    """
    printed = run_ngspice(timed_deck(osdi, params, steps, holds, tstep=tstep, initial=initial, times=times,
                                     windows=windows), folder)

    def take(key):
        if key not in printed or not math.isfinite(printed[key]):
            raise ModelError(f"the model run printed no {key} (log in {folder}/model.log)")
        return printed[key]

    nodes = ("res", "phd", "phr", "vph")
    return {
        "end": {node: take(f"{node}_end") for node in nodes},
        "times": [{node: take(f"{node}_t{index}") for node in nodes} for index in range(len(times))],
        "windows": [{f"{node}_{extreme}": take(f"{node}{extreme}_w{index}")
                     for node in ("vph", "res") for extreme in ("min", "max")} for index in range(len(windows))],
    }
