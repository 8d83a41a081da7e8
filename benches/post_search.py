"""Search bench figures"""


import numpy as np

import wavemeas as wm


# Closer to mid-code than this the step is not measured, and the design's
# 2.25 % over 32 codes stands in for it (printed as f_lsb_nominal_mhz)
NULL_CODES = 4
RANGE_NOMINAL = 0.0225

# Trim setting in LSB: code, half cell 0.5, quarter cell 0.25. Reset and the
# detector's dummy bank hold code 32 with both cells on.
HALF_LSB = 0.5
QUARTER_LSB = 0.25
RESET_LSB = 32 + HALF_LSB + QUARTER_LSB

# The deck sets the tone from the same last 6 ns of the prefix
PREFIX_WINDOW = 6e-9


def mean_in(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 10:
        raise wm.MeasureError(f"fewer than 10 points in {start:.4g}..{stop:.4g} s")
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def level_at(time, value, at):
    return float(np.interp(at, time, value))


def main():
    params, waves, detector, reference = wm.read_run(
        ("v(cs_p)", "v(cs_n)"), ("v(xdut.xcore.trp)", "v(xdut.xcore.trn)"))
    time = waves["time"]
    vph = wm.differential(waves, "v(vph_p)", "v(vph_n)")
    vdd = wm.need(params, "vdd")
    f_inj = wm.need(params, "f_inj")
    t_pre = wm.need(params, "tpre")
    t_done_window = wm.need(params, "tdone")
    t_zero = wm.need(params, "tzero")
    t_plus = wm.need(params, "tplus")
    t_minus = wm.need(params, "tminus")
    t_stop = wm.need(params, "tstop")
    csb = wm.need(params, "csb")
    settle = wm.need(params, "tsettle")

    # Free-running offset before trim
    f_det = wm.frequency(time, detector, t_pre - PREFIX_WINDOW, t_pre, what="detector prefix")
    f_ref = wm.frequency(time, reference, t_pre - PREFIX_WINDOW, t_pre, what="reference prefix")
    print(f"f_det_mhz = {f_det / 1e6:.4f}")
    print(f"f_ref_mhz = {f_ref / 1e6:.4f}")
    print(f"offset_pre_ppm = {(f_ref - f_det) / f_det * 1e6:.1f}")

    # Search result
    done = waves["v(done)"]
    high = np.nonzero(done > vdd / 2)[0]
    if high.size == 0 or time[high[0]] > t_done_window:
        raise wm.MeasureError("DONE did not rise before the sensing window")
    t_done = time[high[0]]
    def state(name):
        if name not in waves:
            raise wm.MeasureError(f"vector '{name}' missing")
        return int(level_at(time, waves[name], t_done_window) > vdd / 2)

    code = sum(state(f"v(code{bit})") << bit for bit in range(6))
    half = state("v(xdut.half)")
    quarter = state("v(xdut.quarter)")
    setting = code + HALF_LSB * half + QUARTER_LSB * quarter
    print(f"t_done_ns = {t_done * 1e9:.2f}")
    print(f"code = {code}")
    print(f"half = {half}")
    print(f"quarter = {quarter}")
    print(f"setting_lsb = {setting:.2f}")

    # Phase and output in each window
    windows = [("zero", t_done_window, t_zero)]
    if csb > 0:
        windows.append(("plus", t_zero + settle, t_plus))
        windows.append(("minus", t_plus + settle, t_minus))
    residual = {}
    output = {}
    for name, start, stop in windows:
        start = max(start, stop - 5e-9)
        residual[name] = wm.residual_deg(time, detector, reference, f_inj, start, stop)
        output[name] = mean_in(time, vph, start, stop)
        print(f"residual_{name}_deg = {residual[name]:.3f}")
        print(f"vph_{name}_mv = {output[name] * 1e3:.3f}")
    print(f"residual_deg = {residual['zero']:.3f}")
    # Lock in the zero window: each oscillator's mean frequency against the tone
    for name, wave in (("det", detector), ("ref", reference)):
        f_lock = wm.frequency(time, wave, t_zero - 5e-9, t_zero, what=f"{name} in the zero window")
        print(f"lock_{name}_ppm = {(f_lock - f_inj) / f_inj * 1e6:.1f}")
    if csb > 0:
        print(f"sens_deg_per_af = {(residual['plus'] - residual['minus']) / 1000.0:.5f}")
        print(f"vout_uv_per_af = {(output['plus'] - output['minus']) / 1000.0 * 1e6:.3f}")

    # Null from both free-running windows, before and after the search, in LSB of
    # trim capacitance with the offset cells counted; the prefix holds the reset setting
    f_det_post = wm.frequency(time, detector, t_stop - 5e-9, t_stop, what="detector after")
    f_ref_post = wm.frequency(time, reference, t_stop - 5e-9, t_stop, what="reference after")
    if abs(setting - RESET_LSB) >= NULL_CODES:
        f_lsb = (f_ref - f_ref_post) / (setting - RESET_LSB)
        print(f"f_lsb_mhz = {f_lsb / 1e6:.4f}")
    else:
        f_lsb = f_ref * RANGE_NOMINAL / 32
        print(f"f_lsb_nominal_mhz = {f_lsb / 1e6:.4f}")
    if not f_lsb > 0:
        raise wm.MeasureError(f"reference frequency does not fall with the code ({f_lsb:.4g} Hz per step)")
    null = RESET_LSB + (f_ref - f_det) / f_lsb
    print(f"offset_post_ppm = {(f_ref_post - f_det_post) / f_det_post * 1e6:.1f}")
    print(f"null_code = {null:.2f}")
    print(f"code_error_lsb = {(f_ref_post - f_det_post) / f_lsb:.2f}")

    # Supply current, search and sensing
    supply = -waves["i(vsup)"]
    search_ma = mean_in(time, supply, t_pre, t_done) * 1e3
    sense_ma = mean_in(time, supply, t_done_window, t_minus) * 1e3
    print(f"idd_search_ma = {search_ma:.3f}")
    print(f"idd_sense_ma = {sense_ma:.3f}")
    print(f"idd_ma = {max(search_ma, sense_ma):.3f}")


if __name__ == "__main__":
    wm.run(main)
