"""Tank waveform measurements"""

import math
import os
import sys

import numpy as np

MIN_CYCLES = 20


class MeasureError(Exception):
    """A measurement that cannot be made from the data it was given."""


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from error
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")
    # Node names are case-insensitive in SPICE; wrdata keeps the deck's case
    names = [name.lower() for name in lines[0]]
    if names[0] != "time":
        raise MeasureError(f"{path}: first column is '{names[0]}', not time")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: not a number ({error})") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        raise MeasureError(f"{path}: time runs backwards")
    # ngspice can write a breakpoint twice; keep its last sample
    data = data[np.append(step > 0, True)]
    return {name: data[:, index] for index, name in enumerate(names)}


def rising_crossings(time, value, start, stop, level=0.0):
    """Times where value rises through level, linearly interpolated, within [start, stop]."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("waveform too short or time and value differ in length")
    below = value[:-1] < 0
    above = value[1:] >= 0
    index = np.nonzero(below & above)[0]
    fraction = -value[index] / (value[index + 1] - value[index])
    crossings = time[index] + fraction * (time[index + 1] - time[index])
    return crossings[(crossings >= start) & (crossings <= stop)]


def last_crossings(time, value, start, stop, count=MIN_CYCLES, what="signal"):
    crossings = rising_crossings(time, value, start, stop)
    if crossings.size < count:
        raise MeasureError(
            f"{what}: {crossings.size} rising crossings in {start:.4g}..{stop:.4g} s, need {count}")
    return crossings[-count:]


def frequency(time, value, start, stop, count=MIN_CYCLES, what="signal"):
    """Mean frequency over the last count periods in the window."""
    crossings = last_crossings(time, value, start, stop, count + 1, what)
    return count / (crossings[-1] - crossings[0])


def wrap_degrees(angle):
    return (angle + 180.0) % 360.0 - 180.0


def residual_deg(time, detector, reference, f_inj, start, stop, count=MIN_CYCLES):
    """Detector-to-reference phase less 90 deg, lag positive, over the last count cycles.

    Each detector crossing is paired with the nearest reference crossing; the
    wrapped differences are averaged on the circle.
    """
    if not f_inj > 0:
        raise MeasureError(f"injection frequency {f_inj} is not positive")
    t_det = last_crossings(time, detector, start, stop, count, "detector")
    t_ref = rising_crossings(time, reference, start, stop)
    if t_ref.size < count:
        raise MeasureError(
            f"reference: {t_ref.size} rising crossings in {start:.4g}..{stop:.4g} s, need {count}")
    nearest = t_ref[np.abs(t_ref[None, :] - t_det[:, None]).argmin(axis=1)]
    angles = np.radians(wrap_degrees(360.0 * f_inj * (t_det - nearest) - 90.0))
    return math.degrees(math.atan2(np.sin(angles).mean(), np.cos(angles).mean()))


def swing_pp(time, value, start, stop, count=MIN_CYCLES, what="signal"):
    """Mean peak-to-peak over the last count periods in the window."""
    crossings = last_crossings(time, value, start, stop, count + 1, what)
    time = np.asarray(time)
    value = np.asarray(value)
    spans = []
    for left, right in zip(crossings[:-1], crossings[1:]):
        inside = (time >= left) & (time < right)
        if inside.sum() < 4:
            raise MeasureError(f"{what}: fewer than 4 points in a period; save a finer step")
        spans.append(value[inside].max() - value[inside].min())
    return float(np.mean(spans))


def strobe_samples(time, strobe, value, level, lookback):
    """Value at each rising edge of strobe through level, and its change over lookback before it.

    Returns (edge times, values at the edges, value at the edge less value lookback earlier).
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not lookback > 0:
        raise MeasureError(f"lookback {lookback} is not positive")
    edges = rising_crossings(time, strobe, time[0] + lookback, time[-1], level)
    if edges.size == 0:
        raise MeasureError("no strobe edge after the first lookback")
    at = np.interp(edges, time, value)
    before = np.interp(edges - lookback, time, value)
    return edges, at, at - before


def worst_magnitude(values):
    """The value of largest magnitude, sign kept."""
    values = list(values)
    if not values:
        raise MeasureError("no values to pick from")
    return max(values, key=abs)


def smallest(values):
    values = list(values)
    if not values:
        raise MeasureError("no values to pick from")
    return min(values)


def read_params(path):
    """Read 'name = number' lines that a deck wrote beside its waveforms."""
    params = {}
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, start=1):
                if not line.strip():
                    continue
                name, sep, text = line.partition("=")
                if not sep:
                    raise MeasureError(f"{path}:{number}: no '=' in '{line.strip()}'")
                try:
                    params[name.strip()] = float(text)
                except ValueError as error:
                    raise MeasureError(f"{path}:{number}: not a number: '{text.strip()}'") from error
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from error
    return params


def need(params, name):
    if name not in params:
        raise MeasureError(f"parameter '{name}' missing")
    return params[name]


def differential(waves, positive, negative):
    for name in (positive, negative):
        if name not in waves:
            raise MeasureError(f"vector '{name}' missing")
    return waves[positive] - waves[negative]


def read_run(detector, reference):
    """Parameters, time and both differential tank voltages of one bench run.

    The run's folder is SIGNOFF_DIR, or the working folder; detector and reference
    are (positive, negative) vector names in its waves.txt.
    """
    folder = os.environ.get("SIGNOFF_DIR", ".")
    params = read_params(os.path.join(folder, "params.txt"))
    waves = read_wrdata(os.path.join(folder, "waves.txt"))
    return params, waves, differential(waves, *detector), differential(waves, *reference)


def run(main):
    """Run a post-processing main; any MeasureError fails the run."""
    try:
        main()
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
