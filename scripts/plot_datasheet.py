"""The datasheet's plots, each from one run folder that signoff sim left (make datasheet-plots).

  plot_datasheet.py search RUN OUT.png --commit C        trim setting and phase voltages against time
  plot_datasheet.py trim BANK_RUN TRIM_RUN OUT.png --commit C
                                                          reference's free-running frequency against code
  plot_datasheet.py swing RUN OUT.png --commit C         start-up of both tanks' swing from the supply ramp
  plot_datasheet.py phase RUN OUT.png --commit C         detector phase against capacitance, transistors and model

RUN is a run folder, OUT/spec/BENCH/CORNER[_PARAMETERS]. Each title names the bench, the run, the netlist
the run held (from its cells.spice) and the commit. The readers below raise MeasureError on a missing or
garbled input; matplotlib is imported only where a plot is drawn.

The trim plot: the trim bench measures the reference free-running at codes 0, 32 and 63 (half and quarter
cells on); the bank bench gives the reference tank's capacitance at every code by .ac, without the inductor
and with the cores unbiased. Between the measured codes the frequency is derived two ways:
  anchored: f = f32 sqrt(C(32) / C(code)), the bank's capacitance alone, through the measured code 32;
  LC fit:   1 / (2 pi f)^2 = L (C(code) + Cx), L and Cx fitted to the three measured codes, where Cx is the
            tank capacitance the bank bench does not hold (the inductor's wire, the biased devices).
"""

import argparse
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import wavemeas as wm  # noqa: E402

# Trim setting in LSB: code, half cell 0.5, quarter cell 0.25 (as benches/post_search.py)
HALF_LSB = 0.5
QUARTER_LSB = 0.25
CODES = 64
MID_CODE = 32
MEASURED_CODES = (0, 32, 63)

# ~700 x 450 px
FIGSIZE = (7.78, 5.0)
DPI = 90

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


# ---------------------------------------------------------------- readers and conversions

def need_folder(folder):
    if not os.path.isdir(folder):
        raise wm.MeasureError(f"{folder}: no such run folder")
    return folder


def read_figures(path):
    """The 'name = number' lines of a run's log, the last of each name (ngspice print, a post script)."""
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise wm.MeasureError(f"{path}: cannot read ({error.strerror})") from error
    figures = {}
    for line in lines:
        match = FIGURE_LINE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def figure(figures, name, where):
    if name not in figures:
        raise wm.MeasureError(f"{where}: figure '{name}' missing")
    value = figures[name]
    if not math.isfinite(value):
        raise wm.MeasureError(f"{where}: figure '{name}' is {value}")
    return value


def netlist_label(folder):
    """Which netlist a run held, from the header of its cells.spice ('* CELL, extracted by ...'), if it wrote one."""
    path = os.path.join(folder, "cells.spice")
    if not os.path.exists(path):
        return "netlist not recorded in the run folder"
    try:
        with open(path) as handle:
            head = [next(handle, "") for _ in range(20)]
    except OSError as error:
        raise wm.MeasureError(f"{path}: cannot read ({error.strerror})") from error
    extracted = sorted({m.group(1) for m in (re.match(r"\*\s*(\w+),\s*extracted", line) for line in head) if m})
    if extracted:
        return f"{', '.join(extracted)} extracted, other blocks schematic"
    return "schematic"


def setting_lsb(waves, vdd):
    """Trim setting in LSB against time: CODE0..CODE5 plus the half and quarter cells, each high above vdd/2."""
    names = [f"v(code{bit})" for bit in range(6)] + ["v(xdut.half)", "v(xdut.quarter)"]
    for name in names:
        if name not in waves:
            raise wm.MeasureError(f"vector '{name}' missing")
    if not vdd > 0:
        raise wm.MeasureError(f"vdd {vdd} is not positive")
    high = [waves[name] > vdd / 2 for name in names]
    code = sum(bits.astype(int) << bit for bit, bits in enumerate(high[:6]))
    return code + HALF_LSB * high[6] + QUARTER_LSB * high[7]


def read_table(path, header):
    """Rows of numbers under an exact header, comma- or space-separated; at least two rows."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise wm.MeasureError(f"{path}: cannot read ({error.strerror})") from error
    if not lines:
        raise wm.MeasureError(f"{path}: empty")
    split = (lambda line: [field.strip() for field in line.split(",")]) if "," in lines[0] else str.split
    names = [name.lower() for name in split(lines[0])]
    if names != list(header):
        raise wm.MeasureError(f"{path}: header {names}, expected {list(header)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = split(line)
        if len(fields) != len(header):
            raise wm.MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise wm.MeasureError(f"{path}:{number}: not a number ({error})") from error
    if len(rows) < 2:
        raise wm.MeasureError(f"{path}: {len(rows)} data rows, need at least 2")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise wm.MeasureError(f"{path}: non-finite values")
    return {name: data[:, index] for index, name in enumerate(header)}


def read_bank_codes(path):
    """Capacitance of the reference tank at each code, in F, from the bank bench's bank_codes.txt.

    The file holds c_ff (6 digits) and dc_af, the change from code 0; the capacitance is
    c_ff at code 0 plus dc_af, which keeps the steps' digits.
    """
    table = read_table(path, ("code", "c_ff", "dc_af"))
    if not np.array_equal(table["code"], np.arange(CODES)):
        raise wm.MeasureError(f"{path}: codes are not 0..{CODES - 1} in order")
    if table["dc_af"][0] != 0:
        raise wm.MeasureError(f"{path}: dc_af at code 0 is {table['dc_af'][0]}, not 0")
    capacitance = table["c_ff"][0] * 1e-15 + table["dc_af"] * 1e-18
    if not np.all(capacitance > 0):
        raise wm.MeasureError(f"{path}: capacitance not positive")
    # whole and change must agree to the whole's 6 digits
    if np.max(np.abs(capacitance - table["c_ff"] * 1e-15)) > 2e-18 + 1e-5 * np.max(capacitance):
        raise wm.MeasureError(f"{path}: c_ff and dc_af disagree")
    return capacitance


def measured_trim(figures, where="trim run"):
    """Free-running frequency of the reference at codes 0, 32 and 63 (Hz) from the trim bench's figures."""
    f32 = figure(figures, "f32_mhz", where) * 1e6
    up = figure(figures, "range_up_pct", where)
    down = figure(figures, "range_dn_pct", where)
    if not f32 > 0:
        raise wm.MeasureError(f"{where}: f32_mhz is not positive")
    return {0: f32 * (1 + up / 100), 32: f32, 63: f32 * (1 - down / 100)}


def anchored_frequency(capacitance, c_anchor, f_anchor):
    """f = f_anchor sqrt(c_anchor / C): the same inductor, the tank's whole capacitance C."""
    capacitance = np.asarray(capacitance, dtype=float)
    if not (np.all(capacitance > 0) and c_anchor > 0 and f_anchor > 0):
        raise wm.MeasureError("capacitance and frequency must be positive")
    return f_anchor * np.sqrt(c_anchor / capacitance)


def fit_lc(capacitance, frequency):
    """L and Cx of 1 / (2 pi f)^2 = L (C + Cx), least squares over two or more points."""
    capacitance = np.asarray(capacitance, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if capacitance.shape != frequency.shape or capacitance.size < 2:
        raise wm.MeasureError("an LC fit needs two or more points, as many frequencies as capacitances")
    if not np.all(frequency > 0):
        raise wm.MeasureError("frequencies must be positive")
    if np.ptp(capacitance) <= 0:
        raise wm.MeasureError("an LC fit needs two different capacitances")
    inverse = 1.0 / (2 * math.pi * frequency) ** 2
    slope, intercept = np.polyfit(capacitance, inverse, 1)
    if not slope > 0:
        raise wm.MeasureError(f"frequency does not fall with capacitance (L = {slope:.3g} H)")
    return float(slope), float(intercept / slope)


def lc_frequency(capacitance, inductance, c_extra):
    total = np.asarray(capacitance, dtype=float) + c_extra
    if not (inductance > 0 and np.all(total > 0)):
        raise wm.MeasureError("inductance and total capacitance must be positive")
    return 1.0 / (2 * math.pi * np.sqrt(inductance * total))


def trim_curves(capacitance, offsets, measured):
    """Frequency at every code with the trim bench's cells on, both ways.

    capacitance: bank bench's 64 codes (F), cells off; offsets: half plus quarter cell (F), added to
    every code; measured: {code: Hz} at codes 0, 32, 63. Returns (anchored, lc_fit, L, Cx).
    """
    total = np.asarray(capacitance, dtype=float) + offsets
    if total.size != CODES:
        raise wm.MeasureError(f"{total.size} codes, the bank has {CODES}")
    anchored = anchored_frequency(total, total[MID_CODE], measured[MID_CODE])
    codes = sorted(measured)
    inductance, c_extra = fit_lc(total[codes], [measured[code] for code in codes])
    return anchored, lc_frequency(total, inductance, c_extra), inductance, c_extra


def read_model_points(folder):
    """The model bench's points and, where written, its denser curve (dc in aF, phase in deg)."""
    points = read_table(os.path.join(folder, "model_points.csv"), ("dc_af", "transistor_deg", "model_deg"))
    if np.any(np.diff(points["dc_af"]) <= 0):
        raise wm.MeasureError(f"{folder}/model_points.csv: dc_af does not rise")
    curve = None
    path = os.path.join(folder, "model_curve.csv")
    if os.path.exists(path):
        curve = read_table(path, ("dc_af", "model_deg"))
        if np.any(np.diff(curve["dc_af"]) <= 0):
            raise wm.MeasureError(f"{path}: dc_af does not rise")
    return points, curve


def read_waves(folder):
    return wm.read_params(os.path.join(folder, "params.txt")), wm.read_wrdata(os.path.join(folder, "waves.txt"))


# ---------------------------------------------------------------- plots

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def title(what, bench, folder, commit):
    run = os.path.basename(os.path.normpath(folder))
    return f"{what}\n{bench}, run {run}, {netlist_label(folder)}, commit {commit}"


def save(figure_, out):
    figure_.tight_layout()
    figure_.savefig(out, dpi=DPI, metadata={
        "Description": f"written by scripts/plot_datasheet.py (make datasheet-plots): {' '.join(sys.argv[1:])}"})
    print(f"plot: {out}")


def plot_search(folder, out, commit):
    need_folder(folder)
    params, waves = read_waves(folder)
    vdd = wm.need(params, "vdd")
    t_pre = wm.need(params, "tpre")
    time = waves["time"]
    setting = setting_lsb(waves, vdd)
    vph = wm.differential(waves, "v(vph_p)", "v(vph_n)")
    vpd = wm.differential(waves, "v(xdut.xcore.vpd_p)", "v(xdut.xcore.vpd_n)")
    if "v(done)" not in waves or "v(xdut.strobe)" not in waves:
        raise wm.MeasureError("vector 'v(done)' or 'v(xdut.strobe)' missing")
    high = np.nonzero(waves["v(done)"] > vdd / 2)[0]
    if high.size == 0:
        raise wm.MeasureError("DONE never rose")
    t_done = time[high[0]]
    strobes = wm.rising_crossings(time, waves["v(xdut.strobe)"], time[0], time[-1], vdd / 2)
    held = float(setting[-1])
    # the residual as benches/post_search.py measured it, where its log is in the folder
    post = os.path.join(folder, "post.log")
    residual = read_figures(post).get("residual_deg") if os.path.exists(post) else None

    plt = pyplot()
    fig, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=FIGSIZE, height_ratios=[3, 2])
    ns = time * 1e9
    upper.plot(ns, vpd * 1e3, lw=0.6, color="tab:blue", label="multiplier output (comparator input)")
    upper.plot(ns, vph * 1e3, lw=0.9, color="tab:orange", label="VPH_P - VPH_N (off chip)")
    upper.plot(strobes * 1e9, np.interp(strobes, time, vpd) * 1e3, "o", ms=4, color="k", label="at each strobe")
    upper.axhline(0, color="k", lw=0.5)
    upper.set_ylabel("differential voltage (mV)")
    upper.legend(loc="lower left", fontsize=7)
    lower.step(ns, setting, where="post", lw=1.0, color="tab:green")
    lower.set_ylabel("trim setting (LSB)")
    done = lower.twinx()
    done.plot(ns, waves["v(done)"], lw=0.8, color="tab:red")
    done.set_ylabel("DONE (V)", color="tab:red")
    done.set_ylim(-0.1 * vdd, 3.0 * vdd)
    lower.set_xlabel("time (ns); dashed: tone on, at the end of the free-running prefix; dotted: DONE")
    text = f"DONE at {t_done * 1e9:.1f} ns, setting held {held:.2f} LSB, "
    text += "residual not in the run folder" if residual is None else f"residual {residual:.3f} deg"
    lower.text(0.01, 0.95, text, transform=lower.transAxes, va="top", fontsize=8)
    for axis in (upper, lower):
        axis.axvline(t_pre * 1e9, color="0.4", ls="--", lw=0.8)
        axis.axvline(t_done * 1e9, color="tab:red", ls=":", lw=0.9)
        axis.grid(alpha=0.3)
    upper.set_title(title("Search: trim setting and phase voltage against time", "search bench", folder, commit),
                    fontsize=9)
    save(fig, out)


def plot_trim(bank_folder, trim_folder, out, commit):
    need_folder(bank_folder)
    need_folder(trim_folder)
    capacitance = read_bank_codes(os.path.join(bank_folder, "bank_codes.txt"))
    bank = read_figures(os.path.join(bank_folder, "run.log"))
    offsets = (figure(bank, "half_af", "bank run") + figure(bank, "quarter_af", "bank run")) * 1e-18
    measured = measured_trim(read_figures(os.path.join(trim_folder, "run.log")))
    anchored, fitted, inductance, c_extra = trim_curves(capacitance, offsets, measured)
    codes = np.arange(CODES)
    step = (fitted[0] - fitted[-1]) / (CODES - 1)
    for code in MEASURED_CODES:
        print(f"code {code}: measured {measured[code] / 1e6:.1f} MHz, anchored {anchored[code] / 1e6:.1f}, "
              f"LC fit {fitted[code] / 1e6:.1f}")
    print(f"LC fit: L = {inductance * 1e9:.3f} nH, Cx = {c_extra * 1e15:.2f} fF")

    plt = pyplot()
    fig, (axis, lower) = plt.subplots(2, 1, sharex=True, figsize=FIGSIZE, height_ratios=[3, 1])
    axis.plot(codes, fitted / 1e6, lw=1.2, color="tab:blue",
              label=f"derived, LC fit to the 3 measured codes (L {inductance * 1e9:.2f} nH, "
                    f"Cx {c_extra * 1e15:.1f} fF)")
    axis.plot(codes, anchored / 1e6, lw=1.0, ls="--", color="tab:gray",
              label="derived, f32 sqrt(C32 / C), bank capacitance alone")
    axis.plot(list(MEASURED_CODES), [measured[code] / 1e6 for code in MEASURED_CODES], "o", ms=7,
              color="tab:red", label="measured free-running, trim bench")
    axis.set_ylabel("free-running (MHz)")
    axis.set_xlim(-1, CODES)
    axis.grid(alpha=0.3)
    axis.legend(loc="upper right", fontsize=8)
    axis.text(0.02, 0.05, f"C(code) from the bank bench's run {os.path.basename(os.path.normpath(bank_folder))}",
              transform=axis.transAxes, fontsize=8)
    # each code's step, from the LC fit: the bank's steps in frequency
    lower.step(codes[1:] - 0.5, -np.diff(fitted) / 1e6, where="mid", color="tab:blue", lw=1.0)
    lower.axhline(step / 1e6, color="0.4", ls=":", lw=0.8)
    lower.text(0.02, 0.08, f"step from code - 1, LC fit; dotted: mean {step / 1e6:.2f} MHz",
               transform=lower.transAxes, fontsize=8)
    lower.set_ylabel("step (MHz)")
    lower.set_xlabel("code (half and quarter cells on)")
    lower.grid(alpha=0.3)
    axis.set_title(title("Reference free-running frequency against code", "trim and bank benches", trim_folder,
                         commit), fontsize=9)
    save(fig, out)


def plot_swing(folder, out, commit):
    import post_swing
    need_folder(folder)
    params, waves = read_waves(folder)
    stop = wm.need(params, "tstop")
    time = waves["time"]
    tanks = (("detector", wm.differential(waves, "v(cs_p)", "v(cs_n)")),
             ("reference", wm.differential(waves, "v(xdut.trp)", "v(xdut.trn)")))

    plt = pyplot()
    fig, axes = plt.subplots(2, 1, sharex=True, figsize=FIGSIZE)
    for axis, (name, value) in zip(axes, tanks):
        f_free = wm.frequency(time, value, stop - post_swing.WINDOW, stop, what=name)
        centres, spans = post_swing.envelope(time, value, 1.0 / f_free)
        swing = wm.swing_pp(time, value, stop - post_swing.WINDOW, stop, what=name)
        axis.plot(time * 1e9, value * 1e3, lw=0.3, color="tab:blue", alpha=0.5, label="tank voltage")
        axis.plot(centres * 1e9, spans / 2 * 1e3, lw=1.2, color="tab:red", label="half peak-to-peak, each period")
        axis.plot(centres * 1e9, -spans / 2 * 1e3, lw=1.2, color="tab:red")
        start = post_swing.first_above(time, centres, spans, post_swing.LEVEL)
        for sign in (1, -1):
            axis.axhline(sign * post_swing.LEVEL / 2 * 1e3, color="0.4", ls=":", lw=0.8)
        reached = "never reached" if math.isnan(start) else f"reached at {start * 1e9:.1f} ns"
        axis.text(0.01, 0.95, f"{swing * 1e3:.0f} mVpp at {f_free / 1e6:.0f} MHz over the last "
                  f"{post_swing.WINDOW * 1e9:.0f} ns\ndotted: {post_swing.LEVEL * 1e3:.0f} mVpp, {reached}",
                  transform=axis.transAxes, fontsize=8, va="top")
        axis.set_ylabel(f"{name} (mV diff)")
        axis.grid(alpha=0.3)
    axes[0].legend(loc="lower left", fontsize=7)
    axes[1].set_xlabel("time from the start of the supply ramp (ns)")
    axes[0].set_title(title("Start-up from rest: differential tank voltage", "swing bench", folder, commit),
                      fontsize=9)
    save(fig, out)


def plot_phase(folder, out, commit):
    need_folder(folder)
    points, curve = read_model_points(folder)
    error = points["model_deg"] - points["transistor_deg"]
    worst = float(error[np.argmax(np.abs(error))])
    print(f"model less transistors: worst {worst:.3f} deg")

    plt = pyplot()
    fig, (axis, lower) = plt.subplots(2, 1, sharex=True, figsize=FIGSIZE, height_ratios=[3, 1])
    if curve is not None:
        axis.plot(curve["dc_af"], curve["model_deg"], lw=1.0, color="tab:blue", label="model")
    axis.plot(points["dc_af"], points["model_deg"], "x", ms=8, color="tab:blue", label="model at the points")
    axis.plot(points["dc_af"], points["transistor_deg"], "o", ms=6, mfc="none", color="tab:red",
              label="transistors")
    axis.set_ylabel("locking phase (deg)")
    axis.grid(alpha=0.3)
    axis.legend(loc="upper left", fontsize=8)
    lower.plot(points["dc_af"], error, "o-", ms=4, lw=0.8, color="k")
    lower.axhline(0, color="0.4", lw=0.5)
    lower.text(0.02, 0.08, f"worst {worst:+.2f} deg", transform=lower.transAxes, fontsize=8)
    lower.set_ylabel("model less\ntransistors (deg)")
    lower.set_xlabel("capacitance change on the detector tank (aF)")
    lower.grid(alpha=0.3)
    axis.set_title(title("Phase against capacitance change, transistors and model", "model bench", folder, commit),
                   fontsize=9)
    save(fig, out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = parser.add_subparsers(dest="plot", required=True)
    for name in ("search", "swing", "phase"):
        one = sub.add_parser(name)
        one.add_argument("run")
        one.add_argument("out")
        one.add_argument("--commit", required=True, help="commit named in the title")
    trim = sub.add_parser("trim")
    trim.add_argument("bank_run")
    trim.add_argument("trim_run")
    trim.add_argument("out")
    trim.add_argument("--commit", required=True, help="commit named in the title")
    args = parser.parse_args(argv)
    if args.plot == "trim":
        plot_trim(args.bank_run, args.trim_run, args.out, args.commit)
    else:
        {"search": plot_search, "swing": plot_swing, "phase": plot_phase}[args.plot](args.run, args.out, args.commit)


if __name__ == "__main__":
    wm.run(main)
