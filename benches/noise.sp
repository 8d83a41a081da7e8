WAKELOCK-CAPTRIM noise at the operating point
.include $ROOT/netlist/ind_diff.spice

.param f0=8.14e9
.param inoise=2u
.param tup=24n
.param twin=3.5n
.param tset=10n
.param dib=2u
.param tdown={tup+tset+twin}
.param tstop={tdown+tset+twin}

Vdd VDD 0 {vdd}

* Oscillator pair at code 32, sense mode, half and quarter cells on
Xilo VDD 0 TDP TDN TRP TRN 0 0 0 0 0 0 VDD VDD VDD iod ior
+ gdsp gdsn gdap gdan vbd grsp grsn grap gran vbr ilo_pair
Xid INJ_P INJ_N gdsp gdsn gdap gdan vbd 0 inj_net
Xir INJQ_P INJQ_N grsp grsn grap gran vbr 0 inj_net

* Tank inductors, centre taps through current probes
Xld TDP TDN ctd ind_diff
Xlr TRP TRN ctr ind_diff
Vctd VDD ctd 0
Vctr VDD ctr 0

* Injection pads at rest on the source's 50 ohm
Rinjp INJ_P 0 50
Rinjn INJ_N 0 50
Rinjqp INJQ_P 0 50
Rinjqn INJQ_N 0 50

* Multiplier, preamp load, followers and bias as in the top
Xpd VDD 0 TDP TDN TRP TRN vpd_p vpd_n ipd gilbert_pd
Xpa VDD 0 vpd_p vpd_n pa_p pa_n ipa preamp
Xsfp VDD 0 vpd_p VPH_P isf1 sf_out
Xsfn VDD 0 vpd_n VPH_N isf2 sf_out
Xbias VDD 0 iod ior ipd ipa isf1 isf2 beta_ref
.nodeset v(xbias.vn)=0.35 v(xbias.vp)=0.7

* Off-chip load
Cphp VPH_P 0 2p
Rphp VPH_P 0 1meg
Cphn VPH_N 0 2p
Rphn VPH_N 0 1meg

* Differential tank shorts for the noise runs: each tank's short-circuit current is its
* Norton noise, and the short breaks the pair's differential loop. The resistors are
* noiseless and open for the transient
Vshd TDP shd dc 0 ac 0
Rshd shd TDN 1m noisy=0
Vshr TRP shr dc 0 ac 0
Rshr shr TRN 1m noisy=0
Hnd nd 0 Vshd 1
Hnr nr 0 Vshr 1
Hcd ncd 0 Vctd 1
Hcr ncr 0 Vctr 1

* Tail replicas: the tail's size at the tail's own gate and drain voltages, for its
* drain noise at twice the carrier; no current flows into the circuit
Xtrd rtd iod 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=25
Xtrr rtr ior 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=25
Vtrd vtd rtd 0
Vtrr vtr rtr 0
Etrd vtd 0 vtdset 0 1
Etrr vtr 0 vtrset 0 1
Vtdset vtdset 0 0.3
Vtrset vtrset 0 0.3
Htd ntd 0 Vtrd 1
Htr ntr 0 Vtrr 1

* Start-up kicks, seeded; the reference's bias up and then down for the pushing figure
Ikickd TDP TDN dc 0 trrandom(2 10p 0 {inoise})
Ikickr TRP TRN dc 0 trrandom(2 10p 0 {inoise})
Ipush VDD ior dc 0 pwl(0 0 {tup} 0 {tup+50p} {dib} {tdown} {dib} {tdown+50p} {-dib})

.csparam f0={f0}
.csparam tup={tup}
.csparam twin={twin}
.csparam tset={tset}
.csparam tdown={tdown}
.csparam tstop={tstop}

.control
* meas echoes each result: only the figures below are printed
* Results are kept as strings, since each analysis starts a plot of its own

* Operating point: the tail replicas' drains at the tails' voltages, the pairs' gm
op
let vtail_det = v(xilo.xod_tail)
let vtail_ref = v(xilo.xor_tail)
alter vtdset dc = $&vtail_det
alter vtrset dc = $&vtail_ref
op
show n : gm ids > op_devices.txt
let itail = 1000 * abs(i(vtrd))
set itail_det_ma = "$&itail"
let itail = 1000 * abs(i(vtrr))
set itail_ref_ma = "$&itail"

* Tank noise at the carrier, each device's share written out
alter @vshd[acmag]=1
noise v(nd) vshd lin 1 $&f0 $&f0 1
print all > noise_det.txt
let density = 1e24 * onoise_spectrum^2
set si_det_pa2hz = "$&density"
alter @vshd[acmag]=0
alter @vshr[acmag]=1
noise v(nr) vshr lin 1 $&f0 $&f0 1
print all > noise_ref.txt
let density = 1e24 * onoise_spectrum^2
set si_ref_pa2hz = "$&density"

* Tail drain noise at twice the carrier
let f2 = 2 * f0
set f2v = "$&f2"
noise v(ntd) vshr lin 1 $f2v $f2v
let density = 1e24 * onoise_spectrum^2
set stail_det_pa2hz = "$&density"
noise v(ntr) vshr lin 1 $f2v $f2v
let density = 1e24 * onoise_spectrum^2
set stail_ref_pa2hz = "$&density"

* Multiplier gm stages at the carrier, referred to the tank that drives them:
* core A's to the reference, core B's to the detector
noise v(xpd.xa1, xpd.xa2) vshr lin 1 $&f0 $&f0
let density = 1e9 * inoise_spectrum
set vn_pd_ref_nv = "$&density"
alter @vshr[acmag]=0
alter @vshd[acmag]=1
noise v(xpd.xb1, xpd.xb2) vshd lin 1 $&f0 $&f0
let density = 1e9 * inoise_spectrum
set vn_pd_det_nv = "$&density"

* Low-frequency noise from 1 Hz to 1 kHz, integrated: at VPH, and in the difference
* of the two tank currents (centre taps), which pushes the two frequencies apart
noise v(VPH_P, VPH_N) vshd dec 20 1 1k
let total = 1e6 * onoise_total
set vph_lf_uv = "$&total"
noise v(ncd, ncr) vshd dec 20 1 1k
let total = 1e9 * onoise_total
set ict_lf_na = "$&total"

* Each device's share at 100 Hz, written out
noise v(VPH_P, VPH_N) vshd lin 1 100 100 1
print all > noise_vph.txt
noise v(ncd, ncr) vshd lin 1 100 100 1
print all > noise_current.txt
alter @vshd[acmag]=0

* Free-running pair from rest, tanks open: frequency, swing and tank current, then
* the reference's bias 10 % up and 10 % down for the pushing figure
alter rshd = 1e12
alter rshr = 1e12
save v(TDP) v(TDN) v(TRP) v(TRN) i(vctd) i(vctr)
tran 1p $&tstop 0 2p
let vdet = v(TDP) - v(TDN)
let vref = v(TRP) - v(TRN)
let ta = tup - twin
meas tran d1 when vdet=0 rise=1 from=$&ta to=$&tup > /dev/null
meas tran d2 when vdet=0 rise=25 from=$&ta to=$&tup > /dev/null
meas tran r1 when vref=0 rise=1 from=$&ta to=$&tup > /dev/null
meas tran r2 when vref=0 rise=25 from=$&ta to=$&tup > /dev/null
meas tran vpp_det pp vdet from=$&ta to=$&tup > /dev/null
meas tran vpp_ref pp vref from=$&ta to=$&tup > /dev/null
meas tran ictd1 avg i(vctd) from=$&ta to=$&tup > /dev/null
meas tran ictr1 avg i(vctr) from=$&ta to=$&tup > /dev/null
let fdet1 = 24 / (d2 - d1)
let fref1 = 24 / (r2 - r1)

* Bias up
let ta = tup + tset
let tb = ta + twin
meas tran d3 when vdet=0 rise=1 from=$&ta to=$&tb > /dev/null
meas tran d4 when vdet=0 rise=25 from=$&ta to=$&tb > /dev/null
meas tran r3 when vref=0 rise=1 from=$&ta to=$&tb > /dev/null
meas tran r4 when vref=0 rise=25 from=$&ta to=$&tb > /dev/null
meas tran ictd2 avg i(vctd) from=$&ta to=$&tb > /dev/null
meas tran ictr2 avg i(vctr) from=$&ta to=$&tb > /dev/null
let fdet2 = 24 / (d4 - d3)
let fref2 = 24 / (r4 - r3)

* Bias down
let ta = tdown + tset
meas tran d5 when vdet=0 rise=1 from=$&ta to=$&tstop > /dev/null
meas tran d6 when vdet=0 rise=25 from=$&ta to=$&tstop > /dev/null
meas tran r5 when vref=0 rise=1 from=$&ta to=$&tstop > /dev/null
meas tran r6 when vref=0 rise=25 from=$&ta to=$&tstop > /dev/null
meas tran ictd3 avg i(vctd) from=$&ta to=$&tstop > /dev/null
meas tran ictr3 avg i(vctr) from=$&ta to=$&tstop > /dev/null
let fdet3 = 24 / (d6 - d5)
let fref3 = 24 / (r6 - r5)

* Pushing, up against down: the reference's shift less the detector's drift, per microampere
* of tank current; the detector's drift over the run shows how settled the start-up is
let dict_ua = 1e6 * ((ictr2 - ictr3) - (ictd2 - ictd3))
let push_hz_per_ua = ((fref2 - fref3) - (fdet2 - fdet3)) / dict_ua
let drift_det_khz = (fdet3 - fdet1) / 1e3
let f0_det_mhz = fdet1 / 1e6
let f0_ref_mhz = fref1 / 1e6
let swing_det_mvpp = 1000 * vpp_det
let swing_ref_mvpp = 1000 * vpp_ref
let ict_det_ma = 1000 * abs(ictd1)
let ict_ref_ma = 1000 * abs(ictr1)
print f0_det_mhz f0_ref_mhz swing_det_mvpp swing_ref_mvpp ict_det_ma ict_ref_ma dict_ua push_hz_per_ua
print drift_det_khz
echo "itail_det_ma = $itail_det_ma"
echo "itail_ref_ma = $itail_ref_ma"
echo "si_det_pa2hz = $si_det_pa2hz"
echo "si_ref_pa2hz = $si_ref_pa2hz"
echo "stail_det_pa2hz = $stail_det_pa2hz"
echo "stail_ref_pa2hz = $stail_ref_pa2hz"
echo "vn_pd_det_nv = $vn_pd_det_nv"
echo "vn_pd_ref_nv = $vn_pd_ref_nv"
echo "vph_lf_uv = $vph_lf_uv"
echo "ict_lf_na = $ict_lf_na"
.endc
.end
