// WAKELOCK-CAPTRIM: the Adler pair, phase model of the capacitance sensor
//
// Two LC oscillators injection-locked to one tone: the detector (sensing capacitor on its tank)
// and the reference (trim bank on its tank). Each oscillator's phase lag behind its injection
// follows Adler's equation,
//
//     d(phi)/dt = 2 pi (f_tone - f_free) - 2 pi f_L sin(phi)
//
// so a locked oscillator settles at sin(phi) = (f_tone - f_free) / f_L and one outside its lock
// range beats at sqrt((f_tone - f_free)^2 - f_L^2). A sensing capacitance change dC lowers the
// detector's free-running frequency by K dC. The product reads the residual
//
//     res = phi_det - phi_ref + phi_port
//
// (lag positive: added capacitance on the detector reads positive), through the multiplier,
// whose filtered output follows Kpd sin(res) with the filter's time constant.
//
// Parameters come from steady-state block runs at the corner (the model bench): f0 and K from two
// free-running runs of the pair at 0 and +500 aF, f_L from the locked phase slope at the centre
// (not from the lock edge), Kpd from the multiplier alone.
//
// Inputs are voltages in readable units: dcs the sensing capacitance change in aF, dtone the
// tone's offset from f_tone in MHz, dref the reference's free-running offset from f0_ref in MHz
// (the trim code moves it), acq the acquisition mode (0 sense, 1 acquisition: each lock range
// moves from its sense value to its acquisition value, in proportion between).
// Outputs: phd and phr in rad, res in deg, vph in V (differential).
//
// Continuous-time only (OpenVAF): no cross, timer, transition, idtmod or absdelay. The phases are
// states without a DC solution when unlocked, so benches start a transient from .ic (uic).

`include "constants.vams"
`include "disciplines.vams"

module ilo_pair(dcs, dtone, dref, acq, phd, phr, res, vph);
    input dcs, dtone, dref, acq;
    output phd, phr, res, vph;
    electrical dcs, dtone, dref, acq, phd, phr, res, vph;

    parameter real f_tone = 8.1e9 from (0:inf);       // tone, Hz
    parameter real f0_det = 8.1e9 from (0:inf);       // detector free-running at dC = 0, Hz
    parameter real f0_ref = 8.1e9 from (0:inf);       // reference free-running, Hz
    parameter real k_hz_per_af = 19.0e3 from (0:inf); // detector pull, Hz per aF
    parameter real fl_det = 30e6 from (0:inf);        // detector lock range (centre slope), Hz
    parameter real fl_ref = 30e6 from (0:inf);        // reference lock range, Hz
    parameter real fl_det_acq = 150e6 from (0:inf);   // detector lock range, acquisition mode, Hz
    parameter real fl_ref_acq = 150e6 from (0:inf);   // reference lock range, acquisition mode, Hz
    parameter real phi_port = 0.0;                    // port asymmetry, deg
    parameter real kpd = 0.25;                        // multiplier gain at quadrature, V/rad
    parameter real vph_off = 0.0;                     // multiplier output offset, V
    parameter real tau = 10e-9 from (0:inf);          // output filter time constant, s

    // Scale: each phase equation is written in MHz so its terms sit near unity
    real mhz, det_mhz, ref_mhz, fld, flr;

    analog begin
        mhz = 1e6;
        // Tone less free-running frequency, MHz
        det_mhz = (f_tone - f0_det) / mhz + V(dtone) + k_hz_per_af * V(dcs) / mhz;
        ref_mhz = (f_tone - f0_ref) / mhz + V(dtone) - V(dref);

        // Lock ranges of the mode, MHz
        fld = (fl_det + V(acq) * (fl_det_acq - fl_det)) / mhz;
        flr = (fl_ref + V(acq) * (fl_ref_acq - fl_ref)) / mhz;

        // Adler: d(phi)/dt / (2 pi) = detuning - f_L sin(phi)
        I(phd) <+ ddt(V(phd)) / (`M_TWO_PI * mhz) - (det_mhz - fld * sin(V(phd)));
        I(phr) <+ ddt(V(phr)) / (`M_TWO_PI * mhz) - (ref_mhz - flr * sin(V(phr)));

        // Residual in degrees, and the filtered multiplier output
        V(res) <+ (V(phd) - V(phr)) * 180.0 / `M_PI + phi_port;
        I(vph) <+ tau * ddt(V(vph)) + V(vph) - (vph_off + kpd * sin(V(phd) - V(phr) + phi_port * `M_PI / 180.0));
    end
endmodule
