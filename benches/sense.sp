WAKELOCK-CAPTRIM sensitivity at the code nearest the null
.include $ROOT/netlist/ind_diff.spice
.include $ROOT/netlist/captrim.spice
.include $ROOT/benches/injection.inc

.param csb=1f
.param tmax=4p
.param trap=1
.param inoise=2u
.param tpre=70n
.param tlsb=10n
.param tcode=30n
.param tstep=30n
.param tsettle=25n

* Supply with its package
Vsup vsup 0 PWL(0 0 2n {vdd})
Rsup vsup vpkg 0.5
Lsup vpkg VDD 1n
Cdec VDD vdec 1n
Rdec vdec 0 0.1

* Injection tone, off until the prefix has measured the detector
Vinjp sinjp 0 SIN(0 0 8.2e9 0 0 0)
Vinjn sinjn 0 SIN(0 0 8.2e9 0 0 180)
Vinjqp sinjqp 0 SIN(0 0 8.2e9 0 0 90)
Vinjqn sinjqn 0 SIN(0 0 8.2e9 0 0 270)
Rinjp sinjp INJ_P 50
Rinjn sinjn INJ_N 50
Rinjqp sinjqp INJQ_P 50
Rinjqn sinjqn INJQ_N 50

* Trim code, sense mode, half and quarter cells on
Vb0 sb0 0 0
Vb1 sb1 0 0
Vb2 sb2 0 0
Vb3 sb3 0 0
Vb4 sb4 0 0
Vb5 sb5 0 {vdd}
Vhalf shalf 0 {vdd}
Vquarter squarter 0 {vdd}
Vacq sacq 0 0
Rb0 sb0 B0 1k
Rb1 sb1 B1 1k
Rb2 sb2 B2 1k
Rb3 sb3 B3 1k
Rb4 sb4 B4 1k
Rb5 sb5 B5 1k
Rhalf shalf HALF 1k
Rquarter squarter QUARTER 1k
Racq sacq ACQ 1k

* Comparator idle, out of reset
Vstrobe STROBE 0 0
Vrstn RST_N 0 {vdd}

* Sensing capacitor: baseline plus a step in aF on node step
Vstep step 0 0
Ecopy scopy 0 CS_P CS_N 1
* Raux damps the trapezoidal rule's point-to-point ringing in the aux capacitor's current
* (a VCVS straight across a capacitor); 0.1 ps against a 122 ps period leaves the emulated
* capacitor's phase error at 0.3 deg
Caux scopy saux 1p
Raux saux ssense 0.1
Vsense ssense 0 0
Bsense CS_P CS_N I = ({csb} + 1e-18*v(step)) / 1p * i(Vsense)

* Start-up kicks, seeded
Ikickd CS_P CS_N dc 0 trrandom(2 10p 0 {inoise})
Ikickr xdut.trp xdut.trn dc 0 trrandom(2 10p 0 {inoise})

* Off-chip load
Cphp VPH_P 0 2p
Rphp VPH_P 0 1meg
Cphn VPH_N 0 2p
Rphn VPH_N 0 1meg

Xdut VDD 0 INJ_P INJ_N INJQ_P INJQ_N CS_P CS_N VPH_P VPH_N
+ B0 B1 B2 B3 B4 B5 HALF QUARTER ACQ STROBE RST_N CMP captrim_core

.csparam vdd={vdd}
.csparam csb={csb}
.csparam vinj={vinj}
.csparam tpre={tpre}
.csparam tlsb={tlsb}
.csparam tcode={tcode}
.csparam tstep={tstep}
.csparam tsettle={tsettle}
.csparam tmax={tmax}
.csparam trap={trap}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* Trapezoidal at 4 ps, chosen against gear at 1 ps by make step-compare
if trap > 0
  option method=trap
end
* The 4 ps step bounds the tanks' error; a relative tolerance of 1e-4 cut every step to
* about 1.5 ps on the latch and logic nodes and doubled the run
option reltol=1e-3
save v(CS_P) v(CS_N) v(xdut.trp) v(xdut.trn) v(VPH_P) v(VPH_N) v(step)

* Free-running at code 32: both frequencies
let tnext = tpre
let tend = tpre + tlsb + 4 * tcode + 2 * tstep
stop when time = $&tnext
tran 1p $&tend 0 $&tmax
let tfrom = tnext - 6n
meas tran tdet1 when v(CS_P)=v(CS_N) rise=1 from=$&tfrom to=$&tnext
meas tran tdet2 when v(CS_P)=v(CS_N) rise=31 from=$&tfrom to=$&tnext
meas tran tref1 when v(xdut.trp)=v(xdut.trn) rise=1 from=$&tfrom to=$&tnext
meas tran tref2 when v(xdut.trp)=v(xdut.trn) rise=31 from=$&tfrom to=$&tnext
let fdet = 30 / (tdet2 - tdet1)
let fref32 = 30 / (tref2 - tref1)

* Free-running at code 40 and +500 aF: the trim step and the sensing slope
alter vb3 dc = $&vdd
alter vstep dc = 500
let tnext = tnext + tlsb
stop when time = $&tnext
resume
let tfrom = tnext - 4n
meas tran tref1 when v(xdut.trp)=v(xdut.trn) rise=1 from=$&tfrom to=$&tnext
meas tran tref2 when v(xdut.trp)=v(xdut.trn) rise=31 from=$&tfrom to=$&tnext
meas tran tdet1 when v(CS_P)=v(CS_N) rise=1 from=$&tfrom to=$&tnext
meas tran tdet2 when v(CS_P)=v(CS_N) rise=31 from=$&tfrom to=$&tnext
let fref40 = 30 / (tref2 - tref1)
let fdetplus = 30 / (tdet2 - tdet1)
alter vstep dc = 0
let flsb = (fref32 - fref40) / 8
* Null in LSB with the offset cells counted: code 32 with both on is 32.75;
* the codes tried keep both on, so the nearest is the null less 0.75, rounded
let null = 32.75 + (fref32 - fdet) / flsb
let centre = floor(null - 0.25)
if centre < 1
  let centre = 1
end
if centre > 62
  let centre = 62
end
echo "null estimate: $&null, codes around $&centre"

* Injection at the detector's frequency
let finj = fdet
alter vinjp sin = [ 0 $&vinj $&finj $&tnext 0 0 ]
alter vinjn sin = [ 0 $&vinj $&finj $&tnext 0 180 ]
alter vinjqp sin = [ 0 $&vinj $&finj $&tnext 0 90 ]
alter vinjqn sin = [ 0 $&vinj $&finj $&tnext 0 270 ]
echo "vdd = $&vdd" > params.txt
echo "tpre = $&tpre" >> params.txt
echo "f_inj = $&finj" >> params.txt
echo "f_det = $&fdet" >> params.txt
echo "f_det_plus = $&fdetplus" >> params.txt
echo "f_lsb = $&flsb" >> params.txt
echo "null = $&null" >> params.txt
echo "tsettle = $&tsettle" >> params.txt

* Three codes around the estimate, then the best one again with the steps
let best = centre
let bestres = 1000
let index = 0
let offset = -1
repeat 4
  if index < 3
    let code = centre + offset
  else
    let code = best
  end
  let bit = 0
  let rest = code
  repeat 6
    let level = (rest - 2 * floor(rest / 2)) * vdd
    let rest = floor(rest / 2)
    alter vb$&bit dc = $&level
    let bit = bit + 1
  end
  let tnext = tnext + tcode
  stop when time = $&tnext
  resume
  let tfrom = tnext - 3n
  meas tran td when v(CS_P)=v(CS_N) rise=1 from=$&tfrom to=$&tnext
  let trfrom = td - 0.5 / finj
  meas tran tr when v(xdut.trp)=v(xdut.trn) rise=1 from=$&trfrom to=$&tnext
  let res = 360 * finj * (td - tr) - 90
  let res = res - 360 * floor((res + 180) / 360)
  echo "zero_$&index = $&tnext" >> params.txt
  echo "code_$&index = $&code" >> params.txt
  if index < 3
    if abs(res) < bestres
      let bestres = abs(res)
      let best = code
    end
  end
  let index = index + 1
  let offset = offset + 1
end

* Sensing capacitor steps at the best code
alter vstep dc = 500
let tnext = tnext + tstep
stop when time = $&tnext
resume
echo "plus = $&tnext" >> params.txt
alter vstep dc = -500
let tnext = tnext + tstep
stop when time = $&tnext
resume
echo "minus = $&tnext" >> params.txt
echo "best = $&best" >> params.txt
wrdata waves.txt v(CS_P) v(CS_N) v(xdut.trp) v(xdut.trn) v(VPH_P) v(VPH_N) v(step)
.endc
.end
