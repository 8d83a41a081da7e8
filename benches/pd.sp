WAKELOCK-CAPTRIM phase detector: gain, offset, output levels

.param fosc=8.2e9
.param amp=0.275
.param lag=0
.param lag2=0
.param tstep=1

Vdd VDD 0 {vdd}

* Tanks: 1.1 Vpp differential, centre at VDD, 50 ohm a node. The reference
* leads by 90 deg; lag is the detector's phase behind that quadrature point,
* stepping to lag2 at tstep
Vlag lagd 0 PWL(0 {lag} {tstep} {lag} {tstep+10p} {lag2})
Bdp sdp 0 V={vdd} + amp*sin(2*pi*fosc*time - pi/180*v(lagd))
Bdn sdn 0 V={vdd} - amp*sin(2*pi*fosc*time - pi/180*v(lagd))
Vrp srp 0 SIN({vdd} {amp} {fosc} 0 0 90)
Vrn srn 0 SIN({vdd} {amp} {fosc} 0 0 270)
Rdp sdp dp 50
Rdn sdn dn 50
Rrp srp rp 50
Rrn srn rn 50

* Multiplier, wired as in the top: detector on DP/DN, reference on RP/RN
Xpd VDD 0 dp dn rp rn vpd_p vpd_n ipd gilbert_pd

* Off-chip drivers and their loads
Xsfp VDD 0 vpd_p vph_p isf1 sf_out
Xsfn VDD 0 vpd_n vph_n isf2 sf_out
Cop vph_p 0 2p
Rop vph_p 0 1meg
Con vph_n 0 2p
Ron vph_n 0 1meg

* Preamp, outputs open
Xpa VDD 0 vpd_p vpd_n pa_p pa_n ipa preamp

* Bias, with the oscillators' mirror diodes on its other legs
Xbias VDD 0 iod ior ipd ipa isf1 isf2 beta_ref
XDOD iod iod 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
XDOR ior ior 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
.nodeset v(xbias.vn)=0.35 v(xbias.vp)=0.7

.control
set num_threads=1
save vpd_p vpd_n vph_p vph_n
* Settle 40 ns (about 8 time constants with the preamp's inputs), average 16 periods
let tper = 1 / 8.2e9
let tb = 40e-9
let te = tb + 16 * tper

* Detector 10 deg behind the quadrature point
alterparam lag=10
reset
tran 2p $&te 0 2p
let vd = v(vpd_p) - v(vpd_n)
let vphd = v(vph_p) - v(vph_n)
meas tran vlag avg vd from=$&tb to=$&te
meas tran vphlag avg vphd from=$&tb to=$&te
set vlagv = "$&vlag"
set vphlagv = "$&vphlag"

* 10 deg ahead
alterparam lag=-10
reset
tran 2p $&te 0 2p
let vd = v(vpd_p) - v(vpd_n)
let vphd = v(vph_p) - v(vph_n)
meas tran vlead avg vd from=$&tb to=$&te
meas tran vphlead avg vphd from=$&tb to=$&te
set vleadv = "$&vlead"
set vphleadv = "$&vphlead"

* Phase step from 10 deg behind to 10 deg ahead: settling time constant
alterparam lag=10
alterparam lag2=-10
alterparam tstep=30n
reset
tran 2p 60n 0 2p
let vd = v(vpd_p) - v(vpd_n)
meas tran vs1 avg vd from=28n to=30n
meas tran vs2 avg vd from=58n to=60n
let v63 = vs1 + 0.632 * (vs2 - vs1)
meas tran t63 when vd=$&v63 fall=1 from=30n
let tau = (t63 - 30e-9) * 1e9
set tauv = "$&tau"
alterparam lag2=0
alterparam tstep=1

* At quadrature: offset and levels
alterparam lag=0
reset
tran 2p $&te 0 2p
let vd = v(vpd_p) - v(vpd_n)
let vphd = v(vph_p) - v(vph_n)
meas tran vquad avg vd from=$&tb to=$&te
meas tran avcm_p avg v(vpd_p) from=$&tb to=$&te
meas tran avcm_n avg v(vpd_n) from=$&tb to=$&te
meas tran avph_p avg v(vph_p) from=$&tb to=$&te
meas tran avph_n avg v(vph_n) from=$&tb to=$&te

let dv = $vlagv - $vleadv
let kpd_v_per_rad = abs(dv) / (20 * pi / 180)
let lag_sign = dv / abs(dv)
let offset_mv = 1000 * vquad
let vcm_v = (avcm_p + avcm_n) / 2
let vph_cm_v = (avph_p + avph_n) / 2
let sf_gain = ($vphlagv - $vphleadv) / dv
echo "kpd_v_per_rad = $&kpd_v_per_rad"
echo "lag_sign = $&lag_sign"
echo "offset_mv = $&offset_mv"
echo "vcm_v = $&vcm_v"
echo "vph_cm_v = $&vph_cm_v"
let tau_ns = $tauv
echo "sf_gain = $&sf_gain"
echo "tau_ns = $&tau_ns"
.endc
.end
