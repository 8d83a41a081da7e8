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
* Swing rises over the first 1 ns, so that the operating point holds every
* coupling capacitor at its bias (not at a tank's peak)
Venv env 0 PWL(0 0 1n 1)
Bdp sdp 0 V={vdd} + amp*v(env)*sin(2*pi*fosc*time - pi/180*v(lagd))
Bdn sdn 0 V={vdd} - amp*v(env)*sin(2*pi*fosc*time - pi/180*v(lagd))
Brp srp 0 V={vdd} + amp*v(env)*cos(2*pi*fosc*time)
Brn srn 0 V={vdd} - amp*v(env)*cos(2*pi*fosc*time)
Rdp sdp dpx 50
Rdn sdn dnx 50
Rrp srp rpx 50
Rrn srn rnx 50
* Small-signal probes for the input admittance (zero in the transients)
Vadp dpx dp DC 0 AC 0
Vadn dnx dn DC 0 AC 0 180
Varp rpx rp DC 0 AC 0
Varn rnx rn DC 0 AC 0 180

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
save vpd_p vpd_n vph_p vph_n pa_p pa_n xpa.tail dp dn rp rn i(vadp) i(vadn) i(varp) i(varn)

* The switch quads' sources (sa, sb) take their DC only through the
* switches, so the output common mode settles from the operating point with
* a time constant near 70 ns toward a level set by the lag (down at 0 and
* 10 deg, up at 30 deg). Each run that reads levels starts at the operating
* point and reads them 30 to 60 ns in: one long run stepping the lag would
* carry one level's common mode into the next, by several mV

* 3 ps steps, 41 a period: Kpd 0.1 to 0.25 % under 2 ps, levels within
* 0.3 mV
let tper = 1 / 8.2e9
let tw = 16 * tper

* 10 deg behind to 30 ns, then 10 deg ahead to 60 ns: gain over the last 16
* periods of each level, settling time constant from the step
alterparam lag=10
alterparam lag2=-10
alterparam tstep=30n
reset
let ta = 30e-9 - tw
let te = 60e-9
let tb = te - tw
tran 3p $&te 0 3p
let vd = v(vpd_p) - v(vpd_n)
let vphd = v(vph_p) - v(vph_n)
meas tran vlag avg vd from=$&ta to=30n
meas tran vphlag avg vphd from=$&ta to=30n
meas tran vlead avg vd from=$&tb to=$&te
meas tran vphlead avg vphd from=$&tb to=$&te
meas tran vs1 avg vd from=28n to=30n
meas tran vs2 avg vd from=58n to=60n
let v63 = vs1 + 0.632 * (vs2 - vs1)
meas tran t63 when vd=$&v63 fall=1 from=30n
let tau = (t63 - 30e-9) * 1e9
set vlagv = "$&vlag"
set vphlagv = "$&vphlag"
set vleadv = "$&vlead"
set vphleadv = "$&vphlead"
set tauv = "$&tau"

* Ends of the range that +-500 aF and an off-centre tone give: 30 deg behind
* to 34 ns, then 30 deg ahead, held 24 ns (7 time constants at slow) before
* its 16 periods. Follower gain per side over the half range in which that
* side falls (its tail nearest triode), and the preamp's input pairs'
* drain-source
alterparam lag=30
alterparam lag2=-30
alterparam tstep=34n
reset
let ta = 34e-9 - tw
let tb = 58e-9
let te = tb + tw
tran 3p $&te 0 3p
meas tran b_pp avg v(vpd_p) from=$&ta to=34n
meas tran b_pn avg v(vpd_n) from=$&ta to=34n
meas tran b_hp avg v(vph_p) from=$&ta to=34n
meas tran b_hn avg v(vph_n) from=$&ta to=34n
meas tran b_ap avg v(pa_p) from=$&ta to=34n
meas tran b_an avg v(pa_n) from=$&ta to=34n
meas tran b_t avg v(xpa.tail) from=$&ta to=34n
meas tran f_pp avg v(vpd_p) from=$&tb to=$&te
meas tran f_pn avg v(vpd_n) from=$&tb to=$&te
meas tran f_hp avg v(vph_p) from=$&tb to=$&te
meas tran f_hn avg v(vph_n) from=$&tb to=$&te
meas tran f_ap avg v(pa_p) from=$&tb to=$&te
meas tran f_an avg v(pa_n) from=$&tb to=$&te
meas tran f_t avg v(xpa.tail) from=$&tb to=$&te
set bppv = "$&b_pp"
set bpnv = "$&b_pn"
set bhpv = "$&b_hp"
set bhnv = "$&b_hn"
set bpav = "$&b_ap"
set bnav = "$&b_an"
set btv = "$&b_t"
set fppv = "$&f_pp"
set fpnv = "$&f_pn"
set fhpv = "$&f_hp"
set fhnv = "$&f_hn"
set fpav = "$&f_ap"
set fnav = "$&f_an"
set ftv = "$&f_t"
alterparam lag2=0
alterparam tstep=1

* At quadrature: offset and levels, 16 periods from 33 ns
alterparam lag=0
reset
let tb = 33e-9
let te = tb + tw
tran 3p $&te 0 3p
let vd = v(vpd_p) - v(vpd_n)
meas tran vquad avg vd from=$&tb to=$&te
meas tran avcm_p avg v(vpd_p) from=$&tb to=$&te
meas tran avcm_n avg v(vpd_n) from=$&tb to=$&te
meas tran avph_p avg v(vph_p) from=$&tb to=$&te
meas tran avph_n avg v(vph_n) from=$&tb to=$&te

meas tran apa_p avg v(pa_p) from=$&tb to=$&te
meas tran apa_n avg v(pa_n) from=$&tb to=$&te
meas tran atail avg v(xpa.tail) from=$&tb to=$&te
let pa_cm_v = (apa_p + apa_n) / 2

let b_pp = $bppv
let b_pn = $bpnv
let b_hp = $bhpv
let b_hn = $bhnv
let b_ap = $bpav
let b_an = $bnav
let b_t = $btv
let f_pp = $fppv
let f_pn = $fpnv
let f_hp = $fhpv
let f_hn = $fhnv
let f_ap = $fpav
let f_an = $fnav
let f_t = $ftv
let kpd30_v_per_rad = abs((b_pp - b_pn) - (f_pp - f_pn)) / (60 * pi / 180)
* each side's lower half: from quadrature down to its lower end
let lo_pp = b_pp * (b_pp le f_pp) + f_pp * (b_pp gt f_pp)
let lo_hp = b_hp * (b_pp le f_pp) + f_hp * (b_pp gt f_pp)
let lo_pn = b_pn * (b_pn le f_pn) + f_pn * (b_pn gt f_pn)
let lo_hn = b_hn * (b_pn le f_pn) + f_hn * (b_pn gt f_pn)
let g_p = (avph_p - lo_hp) / (avcm_p - lo_pp)
let g_n = (avph_n - lo_hn) / (avcm_n - lo_pn)
let sf_gain_lo = g_p * (g_p le g_n) + g_n * (g_p gt g_n)
let w = vector(2)
let w[0] = lo_hp
let w[1] = lo_hn
let vph_lo_v = vecmin(w)
let w = vector(4)
let w[0] = b_hp
let w[1] = f_hp
let w[2] = b_hn
let w[3] = f_hn
let vph_hi_v = vecmax(w)
let w[0] = b_pp
let w[1] = f_pp
let w[2] = b_pn
let w[3] = f_pn
let vpd_lo_v = vecmin(w)
let vpd_hi_v = vecmax(w)
let w[0] = b_ap
let w[1] = f_ap
let w[2] = b_an
let w[3] = f_an
let pa_lo_v = vecmin(w)
let pa_hi_v = vecmax(w)
* input pairs' drain-source: each output less the tail, at -30, 0 and +30 deg,
* and at quadrature alone
let w = vector(6)
let w[0] = b_ap - b_t
let w[1] = b_an - b_t
let w[2] = f_ap - f_t
let w[3] = f_an - f_t
let w[4] = apa_p - atail
let w[5] = apa_n - atail
let pa_vds30_v = vecmin(w)
let w = vector(2)
let w[0] = apa_p - atail
let w[1] = apa_n - atail
let pa_vds_v = vecmin(w)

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
echo "kpd30_v_per_rad = $&kpd30_v_per_rad"
echo "sf_gain_lo = $&sf_gain_lo"
echo "vpd_lo_v = $&vpd_lo_v"
echo "vpd_hi_v = $&vpd_hi_v"
echo "vph_lo_v = $&vph_lo_v"
echo "vph_hi_v = $&vph_hi_v"
echo "pa_cm_v = $&pa_cm_v"
echo "pa_lo_v = $&pa_lo_v"
echo "pa_hi_v = $&pa_hi_v"
echo "pa_vds_v = $&pa_vds_v"
echo "pa_vds30_v = $&pa_vds30_v"

alterparam lag=0
reset
* Load on each tank at 8.2 GHz, at the operating point with the tanks at rest:
* C = Im(Y)/(2 pi f) of the differential input admittance
alter @vadp[acmag]=0.5
alter @vadn[acmag]=0.5
ac lin 1 8.2e9 8.2e9
let vdif = v(dp) - v(dn)
let idif = (i(vadp) - i(vadn)) / 2
let cin_det_ff = 1e15 * imag(idif / vdif) / (2 * pi * 8.2e9)
set cdetv = "$&cin_det_ff"
alter @vadp[acmag]=0
alter @vadn[acmag]=0
alter @varp[acmag]=0.5
alter @varn[acmag]=0.5
ac lin 1 8.2e9 8.2e9
let vdif = v(rp) - v(rn)
let idif = (i(varp) - i(varn)) / 2
let cin_ref_ff = 1e15 * imag(idif / vdif) / (2 * pi * 8.2e9)
echo "cin_det_ff = $cdetv"
echo "cin_ref_ff = $&cin_ref_ff"
alter @varp[acmag]=0
alter @varn[acmag]=0
.endc
.end
