"""Comparator input at each strobe of a search run"""

import os
import sys

import numpy as np

import wavemeas as wm

# Drift is read over the last cycle of the 200 MHz clock before each strobe
LOOKBACK = 5e-9
COARSE_TRIALS = 4
FINE_TRIALS = 3
HALF_TRIALS = 1


def main():
    if len(sys.argv) != 3:
        raise wm.MeasureError("usage: plot_settling.py RUN_FOLDER OUT.png")
    folder, out = sys.argv[1], sys.argv[2]
    os.environ["SIGNOFF_DIR"] = folder
    params, waves, _, _ = wm.read_run(("v(cs_p)", "v(cs_n)"), ("v(xdut.xcore.trp)", "v(xdut.xcore.trn)"))
    time = waves["time"]
    vdd = wm.need(params, "vdd")
    comparator = wm.differential(waves, "v(xdut.xcore.vpd_p)", "v(xdut.xcore.vpd_n)")
    if "v(xdut.strobe)" not in waves:
        raise wm.MeasureError("vector 'v(xdut.strobe)' missing")
    for name in ("v(xdut.half)", "v(xdut.quarter)"):
        if name not in waves:
            raise wm.MeasureError(f"vector '{name}' missing")
    # Trim setting in LSB: code, half cell 0.5, quarter cell 0.25
    code = sum((waves[f"v(code{bit})"] > vdd / 2).astype(int) << bit for bit in range(6)) \
        + 0.5 * (waves["v(xdut.half)"] > vdd / 2) + 0.25 * (waves["v(xdut.quarter)"] > vdd / 2)

    # Value and drift at each strobe
    edges, at, drift = wm.strobe_samples(time, waves["v(xdut.strobe)"], comparator, vdd / 2, LOOKBACK)
    trials = COARSE_TRIALS + FINE_TRIALS + HALF_TRIALS
    if edges.size != trials:
        raise wm.MeasureError(f"{edges.size} strobes, a search has {trials}")
    print(f"run: {folder}")
    print("trial  mode    time_ns   code  input_mv  drift_last_5ns_mv")
    for index, (edge, value, change) in enumerate(zip(edges, at, drift)):
        mode = "coarse" if index < COARSE_TRIALS else "fine" if index < COARSE_TRIALS + FINE_TRIALS else "half"
        trial_code = code[np.searchsorted(time, edge) - 1]
        print(f"{index + 1:5d}  {mode:6s}  {edge * 1e9:7.2f}  {trial_code:5.2f}  {value * 1e3:8.2f}  {change * 1e3:8.2f}")

    # Plot
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    start = wm.need(params, "tpre")
    stop = wm.need(params, "tdone")
    shown = (time >= start) & (time <= stop)
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(8, 5), height_ratios=[2, 1])
    upper.plot(time[shown] * 1e9, comparator[shown] * 1e3, lw=0.8)
    upper.plot(edges * 1e9, at * 1e3, "o", ms=4, label="at strobe")
    upper.axhline(0, color="k", lw=0.5)
    upper.set_ylabel("comparator input (mV)")
    span = max(150e-3, 1.2 * float(np.max(np.abs(at))))
    upper.set_ylim(-span * 1e3, span * 1e3)
    upper.legend(loc="upper right", fontsize=8)
    upper.grid(alpha=0.3)
    lower.step(time[shown] * 1e9, code[shown], where="post", lw=0.8)
    lower.set_ylabel("setting (LSB)")
    lower.set_xlabel("time (ns)")
    lower.grid(alpha=0.3)
    upper.set_title(os.path.basename(os.path.normpath(folder)), fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    print(f"plot: {out}")


if __name__ == "__main__":
    wm.run(main)
