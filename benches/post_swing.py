"""Swing bench figures"""


import numpy as np

import wavemeas as wm

LEVEL = 0.3
WINDOW = 5e-9


def first_above(time, envelope_time, envelope, level):
    above = np.nonzero(envelope >= level)[0]
    if above.size == 0:
        return float("nan")
    return float(envelope_time[above[0]])


def envelope(time, value, period):
    """Peak-to-peak over consecutive spans of one period."""
    edges = np.arange(time[0], time[-1], period)
    centres, spans = [], []
    for left, right in zip(edges[:-1], edges[1:]):
        inside = (time >= left) & (time < right)
        if inside.sum() >= 4:
            centres.append(right)
            spans.append(value[inside].max() - value[inside].min())
    return np.array(centres), np.array(spans)


def main():
    params, waves, detector, reference = wm.read_run(("v(cs_p)", "v(cs_n)"), ("v(xdut.trp)", "v(xdut.trn)"))
    time = waves["time"]
    stop = wm.need(params, "tstop")
    tanks = {"det": detector, "ref": reference}

    # Swing and frequency at the end of the run
    swings = {}
    for name, value in tanks.items():
        swings[name] = wm.swing_pp(time, value, stop - WINDOW, stop, what=name)
        f_free = wm.frequency(time, value, stop - WINDOW, stop, what=name)
        centres, spans = envelope(time, value, 1.0 / f_free)
        print(f"swing_{name}_mvpp = {swings[name] * 1e3:.1f}")
        print(f"f_{name}_mhz = {f_free / 1e6:.3f}")
        start = first_above(time, centres, spans, LEVEL)
        if np.isnan(start):
            print(f"{name} never reached {LEVEL * 1e3:.0f} mVpp")
        else:
            print(f"t_start_{name}_ns = {start * 1e9:.2f}")
    print(f"swing_mvpp = {wm.smallest(swings.values()) * 1e3:.1f}")

    # Settled supply current
    supply = -waves["i(vsup)"]
    inside = time >= stop - WINDOW
    print(f"idd_ma = {float(np.mean(supply[inside])) * 1e3:.3f}")


if __name__ == "__main__":
    wm.run(main)
