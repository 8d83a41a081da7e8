"""Sense bench figures"""

import math

import wavemeas as wm

WINDOW = 5e-9


def main():
    params, waves, detector, reference = wm.read_run(("v(cs_p)", "v(cs_n)"), ("v(xdut.trp)", "v(xdut.trn)"))
    time = waves["time"]
    f_inj = wm.need(params, "f_inj")
    print(f"f_lsb_mhz = {wm.need(params, 'f_lsb') / 1e6:.4f}")
    print(f"null_code = {wm.need(params, 'null'):.3f}")
    t_pre = wm.need(params, "tpre")
    print(f"f_det_mhz = {wm.need(params, 'f_det') / 1e6:.2f}")
    print(f"swing_mvpp = {wm.swing_pp(time, detector, t_pre - WINDOW, t_pre, what='detector') * 1e3:.1f}")

    def residual(stop):
        return wm.residual_deg(time, detector, reference, f_inj, stop - WINDOW, stop)

    # Codes around the null at zero step
    tried = {}
    for index in range(3):
        code = int(wm.need(params, f"code_{index}"))
        tried[code] = residual(wm.need(params, f"zero_{index}"))
        print(f"residual_code{code}_deg = {tried[code]:.3f}")
    best = int(wm.need(params, "best"))
    if best not in tried:
        raise wm.MeasureError(f"the deck's best code {best} was not among those tried")
    smallest = min(tried, key=lambda code: abs(tried[code]))
    if abs(tried[smallest]) < abs(tried[best]) - 1.0:
        raise wm.MeasureError(
            f"the deck chose code {best} ({tried[best]:.2f} deg) over code {smallest} ({tried[smallest]:.2f} deg)")
    print(f"code = {best}")

    # Steps at the best code
    zero = residual(wm.need(params, "zero_3"))
    plus = residual(wm.need(params, "plus"))
    minus = residual(wm.need(params, "minus"))
    print(f"residual_zero_deg = {zero:.3f}")
    print(f"residual_plus_deg = {plus:.3f}")
    print(f"residual_minus_deg = {minus:.3f}")
    print(f"sens_deg_per_af = {(plus - minus) / 1000.0:.5f}")

    # Lock range from the phase slope at the centre, Adler: sin(phase) = detuning / f_L
    shift = wm.need(params, "f_det") - wm.need(params, "f_det_plus")
    if not shift > 0:
        raise wm.MeasureError(f"+500 aF did not lower the detector's frequency ({shift:.4g} Hz)")
    print(f"k_khz_per_af = {shift / 500.0 / 1e3:.3f}")
    lock = []
    for phase in (plus - zero, zero - minus):
        if not 0 < phase < 90:
            raise wm.MeasureError(f"phase step {phase:.2f} deg is not a lag below 90 deg")
        lock.append(shift / math.sin(math.radians(phase)))
    print(f"f_lock_mhz = {sum(lock) / 2 / 1e6:.3f}")
    print(f"sens_asym_pct = {100.0 * ((plus - zero) - (zero - minus)) / (plus - minus):.2f}")


if __name__ == "__main__":
    wm.run(main)
