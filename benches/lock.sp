WAKELOCK-CAPTRIM oscillator pair locked, sensing steps
.include $ROOT/netlist/ind_diff.spice
.include $ROOT/benches/injection.inc

.param csb=0
.param tmax=4p
.param trap=1
.param tpre=30n
.param tlock=50n
.param tstep=40n

* Supply
Vdd VDD 0 {vdd}

* Bias from beta_ref, as in the top: its two oscillator legs into the pair through 0 V
* ammeters, its other legs into the mirror diodes of the blocks they feed in the top
Xbias VDD 0 ibd_m ibr_m ipd ipa isf1 isf2 beta_ref
Vibd ibd_m ibd 0
Vibr ibr_m ibr 0
* gilbert_pd's reference diode
XDPD ipd ipd 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
* preamp's reference diode
XDPA ipa ipa 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
* sf_out's tail diodes
XDS1 isf1 isf1 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
XDS2 isf2 isf2 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
* The reference's wanted state, for the operating point only
.nodeset v(xbias.vn)=0.35 v(xbias.vp)=0.7

* Oscillator pair with its inductors and injection networks
Xilo VDD 0 tdp tdn trp trn acq b0 b1 b2 b3 b4 b5 half quarter ibd ibr
+ gdsp gdsn gdap gdan vbd grsp grsn grap gran vbr ilo_pair
Xid injp injn gdsp gdsn gdap gdan vbd 0 inj_net
Xir injqp injqn grsp grsn grap gran vbr 0 inj_net
Xld tdp tdn VDD ind_diff
Xlr trp trn VDD ind_diff

* Code 32, half and quarter cells on, sense mode
Racq acq 0 1k
Rb0 b0 0 1k
Rb1 b1 0 1k
Rb2 b2 0 1k
Rb3 b3 0 1k
Rb4 b4 0 1k
Rb5 b5 VDD 1k
Rhalf half VDD 1k
Rquarter quarter VDD 1k

* Injection tone, off until the prefix has measured the detector
Vinjp sinjp 0 SIN(0 0 8.2e9 0 0 0)
Vinjn sinjn 0 SIN(0 0 8.2e9 0 0 180)
Vinjqp sinjqp 0 SIN(0 0 8.2e9 0 0 90)
Vinjqn sinjqn 0 SIN(0 0 8.2e9 0 0 270)
Rinjp sinjp injp 50
Rinjn sinjn injn 50
Rinjqp sinjqp injqp 50
Rinjqn sinjqn injqn 50

* Sensing capacitor: baseline plus a step in aF on node step
Vstep step 0 0
Ecopy scopy 0 tdp tdn 1
* Raux damps the trapezoidal rule's point-to-point ringing in the aux capacitor's current
* (a VCVS straight across a capacitor); 0.1 ps against a 122 ps period leaves the emulated
* capacitor's phase error at 0.3 deg
Caux scopy saux 1p
Raux saux ssense 0.1
Vsense ssense 0 0
Bsense tdp tdn I = ({csb} + 1e-18*v(step)) / 1p * i(Vsense)

* Start-up kicks, seeded
* 2 uA rms in 10 ps steps: the tank's and the pair's white noise, about 8 pA/rtHz up to 50 GHz.
Ikickd tdp tdn dc 0 trrandom(2 10p 0 2u)
Ikickr trp trn dc 0 trrandom(2 10p 0 2u)

.csparam vinj={vinj}
.csparam tmax={tmax}
.csparam trap={trap}
.csparam tpre={tpre}
.csparam tlock={tlock}
.csparam tstep={tstep}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
if trap > 0
  option method=trap
end
save v(tdp) v(tdn) v(trp) v(trn) i(Vibd) i(Vibr)

* Free-running prefix, then lock, +500 aF and -500 aF
let tzero = tpre + tlock
let tplus = tzero + tstep
let tminus = tplus + tstep
stop when time = $&tpre
stop when time = $&tzero
stop when time = $&tplus
tran 1p $&tminus 0 $&tmax
let tfrom = tpre - 6n
meas tran tfirst when v(tdp)=v(tdn) rise=1 from=$&tfrom to=$&tpre
meas tran tlast when v(tdp)=v(tdn) rise=31 from=$&tfrom to=$&tpre
let finj = 30 / (tlast - tfirst)
* The bias each oscillator receives from beta_ref, over the same prefix window
meas tran ibd_a avg i(Vibd) from=$&tfrom to=$&tpre
meas tran ibr_a avg i(Vibr) from=$&tfrom to=$&tpre
let ibias_det_ua = 1e6 * ibd_a
let ibias_ref_ua = 1e6 * ibr_a
echo "ibias_det_ua = $&ibias_det_ua"
echo "ibias_ref_ua = $&ibias_ref_ua"
alter vinjp sin = [ 0 $&vinj $&finj $&tpre 0 0 ]
alter vinjn sin = [ 0 $&vinj $&finj $&tpre 0 180 ]
alter vinjqp sin = [ 0 $&vinj $&finj $&tpre 0 90 ]
alter vinjqn sin = [ 0 $&vinj $&finj $&tpre 0 270 ]
resume
alter vstep dc = 500
resume
alter vstep dc = -500
resume
echo "f_inj = $&finj" > params.txt
echo "tpre = $&tpre" >> params.txt
echo "tzero = $&tzero" >> params.txt
echo "tplus = $&tplus" >> params.txt
echo "tminus = $&tminus" >> params.txt
wrdata waves.txt v(tdp) v(tdn) v(trp) v(trn)
.endc
.end
