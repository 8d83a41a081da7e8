WAKELOCK-CAPTRIM trim range and acquisition shift, free-running pair
.include $ROOT/netlist/ind_diff.spice
.include $ROOT/build/kicks.inc

.param tup=24n
.param tset=4n
.param tacq=12n
.param twin=3.5n
.param tedge=50p
.param t1={tup}
.param t2={t1+tset+twin}
.param t3={t2+tset+twin}
.param tstop={t3+tacq+twin}

* Supply with its package, at its operating point from the start:
* from a ramp the injection gates' bias takes ~100 ns to settle
Vsup vsup 0 {vdd}
Rsup vsup vpkg 0.5
Lsup vpkg VDD 1n
Cdec VDD vdec 1n
Rdec vdec 0 0.1

* Bias from beta_ref, as in the top: its two oscillator legs into the pair through 0 V
* ammeters, its other legs into the mirror diodes of the blocks they feed in the top
Xbias VDD 0 ibd_m ibr_m ipd ipa isf1 isf2 beta_ref
Vibd ibd_m IBD 0
Vibr ibr_m IBR 0
* gilbert_pd's reference diode
XDPD ipd ipd 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
* preamp's reference diode
XDPA ipa ipa 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
* sf_out's tail diodes
XDS1 isf1 isf1 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
XDS2 isf2 isf2 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
* The reference's wanted state, for the operating point only
.nodeset v(xbias.vn)=0.35 v(xbias.vp)=0.7

* Injection pads held at 0 V through 50 ohm
Vinjp sinjp 0 0
Vinjn sinjn 0 0
Vinjqp sinjqp 0 0
Vinjqn sinjqn 0 0
Rinjp sinjp INJ_P 50
Rinjn sinjn INJ_N 50
Rinjqp sinjqp INJQ_P 50
Rinjqn sinjqn INJQ_N 50

* Code 32, then 0, then 63, then 32 with acq on; half and quarter cells on
Vlow slo 0 PWL(0 0 {t1} 0 {t1+tedge} 0 {t2} 0 {t2+tedge} {vdd} {t3} {vdd} {t3+tedge} 0)
Vb5 sb5 0 PWL(0 {vdd} {t1} {vdd} {t1+tedge} 0 {t2} 0 {t2+tedge} {vdd})
Vhalf shalf 0 {vdd}
Vquarter squarter 0 {vdd}
Vacq sacq 0 PWL(0 0 {t3} 0 {t3+tedge} {vdd})
Rb0 slo B0 1k
Rb1 slo B1 1k
Rb2 slo B2 1k
Rb3 slo B3 1k
Rb4 slo B4 1k
Rb5 sb5 B5 1k
Rhalf shalf HALF 1k
Rquarter squarter QUARTER 1k
Racq sacq ACQ 1k

* Start-up kicks, seeded, over the first 20 ns
Xkickd TDP TDN kick20_detector
Xkickr TRP TRN kick20_reference

* Oscillator pair with its inductors and injection networks
Xilo VDD 0 TDP TDN TRP TRN ACQ B0 B1 B2 B3 B4 B5 HALF QUARTER IBD IBR
+ GDSP GDSN GDAP GDAN VBD GRSP GRSN GRAP GRAN VBR ilo_pair
Xld TDP TDN VDD ind_diff
Xlr TRP TRN VDD ind_diff
Xid INJ_P INJ_N GDSP GDSN GDAP GDAN VBD 0 inj_net
Xir INJQ_P INJQ_N GRSP GRSN GRAP GRAN VBR 0 inj_net

.csparam t1={t1}
.csparam t2={t2}
.csparam t3={t3}
.csparam tset={tset}
.csparam tacq={tacq}
.csparam twin={twin}
.csparam tstop={tstop}

.control
* meas echoes each result: only the figures below are printed
save v(TDP) v(TDN) v(TRP) v(TRN) i(Vibd) i(Vibr)
* Trapezoidal at 4 ps, as the whole-circuit benches: the range is a ratio of frequencies, and
* the step's frequency error, common to every code, moves it by 0.2 % against gear at 2 ps
option method=trap
option reltol=1e-3
tran 1p $&tstop 0 4p
let vref = v(TRP) - v(TRN)
let vdet = v(TDP) - v(TDN)

* Code 32, acq off: the end of start-up
let ta = t1 - twin
meas tran ra1 when vref=0 rise=1 from=$&ta to=$&t1 > /dev/null
meas tran ra2 when vref=0 rise=25 from=$&ta to=$&t1 > /dev/null
meas tran vpp32 pp vref from=$&ta to=$&t1 > /dev/null
let f32 = 24 / (ra2 - ra1)
* The bias each oscillator receives from beta_ref, over the same window
meas tran ibd_a avg i(Vibd) from=$&ta to=$&t1 > /dev/null
meas tran ibr_a avg i(Vibr) from=$&ta to=$&t1 > /dev/null
let ibias_det_ua = 1e6 * ibd_a
let ibias_ref_ua = 1e6 * ibr_a

* Code 0
let ta = t1 + tset
let tb = ta + twin
meas tran rb1 when vref=0 rise=1 from=$&ta to=$&tb > /dev/null
meas tran rb2 when vref=0 rise=25 from=$&ta to=$&tb > /dev/null
let f0 = 24 / (rb2 - rb1)

* Code 63
let ta = t2 + tset
let tb = ta + twin
meas tran rc1 when vref=0 rise=1 from=$&ta to=$&tb > /dev/null
meas tran rc2 when vref=0 rise=25 from=$&ta to=$&tb > /dev/null
let f63 = 24 / (rc2 - rc1)

* Code 32, acq on: both oscillators
let ta = t3 + tacq
let tb = ta + twin
meas tran rd1 when vref=0 rise=1 from=$&ta to=$&tb > /dev/null
meas tran rd2 when vref=0 rise=25 from=$&ta to=$&tb > /dev/null
meas tran dd1 when vdet=0 rise=1 from=$&ta to=$&tb > /dev/null
meas tran dd2 when vdet=0 rise=25 from=$&ta to=$&tb > /dev/null
let facq = 24 / (rd2 - rd1)
let fdet = 24 / (dd2 - dd1)

let f32_mhz = f32 / 1e6
let range_up_pct = 100 * (f0 - f32) / f32
let range_dn_pct = 100 * (f32 - f63) / f32
let acq_shift_mhz = (facq - f32) / 1e6
let fdet_mhz = fdet / 1e6
let swing_mvpp = 1000 * vpp32
print f32_mhz range_up_pct range_dn_pct acq_shift_mhz fdet_mhz swing_mvpp ibias_det_ua ibias_ref_ua
.endc
.end
