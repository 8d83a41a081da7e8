"""Lock bench figures"""


import wavemeas as wm

WINDOW = 5e-9


def main():
    params, waves, detector, reference = wm.read_run(("v(tdp)", "v(tdn)"), ("v(trp)", "v(trn)"))
    time = waves["time"]
    f_inj = wm.need(params, "f_inj")
    t_pre = wm.need(params, "tpre")

    # Free-running prefix
    print(f"f_det_mhz = {wm.frequency(time, detector, t_pre - WINDOW, t_pre, what='detector') / 1e6:.3f}")
    print(f"swing_mvpp = {wm.swing_pp(time, detector, t_pre - WINDOW, t_pre, what='detector') * 1e3:.1f}")

    # Locked phase at zero, +500 and -500 aF
    phase = {}
    for name in ("zero", "plus", "minus"):
        stop = wm.need(params, f"t{name}")
        phase[name] = wm.residual_deg(time, detector, reference, f_inj, stop - WINDOW, stop)
        print(f"residual_{name}_deg = {phase[name]:.3f}")
    print(f"swing_locked_mvpp = {wm.swing_pp(time, detector, wm.need(params, 'tzero') - WINDOW, wm.need(params, 'tzero'), what='detector') * 1e3:.1f}")
    print(f"sens_deg_per_af = {(phase['plus'] - phase['minus']) / 1000.0:.5f}")


if __name__ == "__main__":
    wm.run(main)
