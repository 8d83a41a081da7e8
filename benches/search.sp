WAKELOCK-CAPTRIM whole-circuit trim search and sensing
.include $ROOT/netlist/ind_diff.spice
.include $ROOT/netlist/sar_trim_cosim.spice
.include $ROOT/netlist/captrim.spice
.include $ROOT/benches/injection.inc

.param csb=0
.param tmax=4p
.param trap=1
.param tpre=64n
.param trst={tpre+2n}
.param tdone={trst+265n}
.param tzone=25n
.param tstep=30n
.param tfree=10n
.param inoise=2u
* The tone: 0 sets it to the detector's free-running frequency from the prefix (R3);
* tone > 0 holds it at that frequency, and tone_off moves it off either (records, not CI)
.param tone=0
.param tone_off=0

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

* Search clock, 200 MHz, and reset through 50 ohm
Vclk sclk 0 PULSE(0 {vdd} 2.5n 100p 100p 2.4n 5n)
Rclk sclk CLK 50
* Icarus misses a reset already low at time zero, so it falls at 0.3 ns
Vrst srst 0 PWL(0 {vdd} 0.2n {vdd} 0.3n 0 {trst} 0 {trst+100p} {vdd})
Rrst srst RST_N 50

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
* 2 uA rms in 10 ps steps: the tank's and the pair's white noise, about 8 pA/rtHz up to 50 GHz.
Ikickd CS_P CS_N dc 0 trrandom(2 10p 0 {inoise})
Ikickr xdut.xcore.trp xdut.xcore.trn dc 0 trrandom(2 10p 0 {inoise})

* Off-chip load
Cphp VPH_P 0 2p
Rphp VPH_P 0 1meg
Cphn VPH_N 0 2p
Rphn VPH_N 0 1meg

Xdut VDD 0 INJ_P INJ_N INJQ_P INJQ_N CS_P CS_N CLK RST_N VPH_P VPH_N
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 DONE captrim

.csparam vdd={vdd}
.csparam csb={csb}
.csparam vinj={vinj}
.csparam tpre={tpre}
.csparam tdone={tdone}
.csparam tzone={tzone}
.csparam tstep={tstep}
.csparam tfree={tfree}
.csparam tmax={tmax}
.csparam trap={trap}
.csparam tone={tone}
.csparam tone_off={tone_off}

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
save v(CS_P) v(CS_N) v(xdut.xcore.trp) v(xdut.xcore.trn) v(VPH_P) v(VPH_N) v(xdut.xcore.vpd_p) v(xdut.xcore.vpd_n) v(xdut.strobe) i(Vsup) v(DONE) v(CODE0) v(CODE1) v(CODE2) v(CODE3) v(CODE4) v(CODE5) v(xdut.half) v(xdut.quarter)

* Windows after the search: zero step, then +500 and -500 aF with a baseline
let tzero = tdone + tzone
let tplus = tzero
let tminus = tzero
if csb > 0
  let tplus = tzero + tstep
  let tminus = tplus + tstep
end
let tstop = tminus + tfree

* Free-running prefix in sense mode at code 32
stop when time = $&tpre
stop when time = $&tzero
if csb > 0
  stop when time = $&tplus
  stop when time = $&tminus
end
tran 1p $&tstop 0 $&tmax
let tfrom = tpre - 6n
meas tran tfirst when v(CS_P)=v(CS_N) rise=1 from=$&tfrom to=$&tpre
meas tran tlast when v(CS_P)=v(CS_N) rise=31 from=$&tfrom to=$&tpre
let finj = 30 / (tlast - tfirst)
if tone > 0
  let finj = tone
end
let finj = finj + tone_off
let tsettle = 25n
echo "vdd = $&vdd" > params.txt
echo "csb = $&csb" >> params.txt
echo "f_inj = $&finj" >> params.txt
echo "tpre = $&tpre" >> params.txt
echo "tdone = $&tdone" >> params.txt
echo "tzero = $&tzero" >> params.txt
echo "tplus = $&tplus" >> params.txt
echo "tminus = $&tminus" >> params.txt
echo "tstop = $&tstop" >> params.txt
echo "tsettle = $&tsettle" >> params.txt

* Injection at the detector's frequency, then the search
alter vinjp sin = [ 0 $&vinj $&finj $&tpre 0 0 ]
alter vinjn sin = [ 0 $&vinj $&finj $&tpre 0 180 ]
alter vinjqp sin = [ 0 $&vinj $&finj $&tpre 0 90 ]
alter vinjqn sin = [ 0 $&vinj $&finj $&tpre 0 270 ]
resume

* Sensing capacitor steps
if csb > 0
  alter vstep dc = 500
  resume
  alter vstep dc = -500
  resume
end

* Injection off: both free-running at the code found
alter vstep dc = 0
alter vinjp sin = [ 0 0 $&finj 0 0 0 ]
alter vinjn sin = [ 0 0 $&finj 0 0 180 ]
alter vinjqp sin = [ 0 0 $&finj 0 0 90 ]
alter vinjqn sin = [ 0 0 $&finj 0 0 270 ]
resume
wrdata waves.txt v(CS_P) v(CS_N) v(xdut.xcore.trp) v(xdut.xcore.trn) v(VPH_P) v(VPH_N) v(xdut.xcore.vpd_p) v(xdut.xcore.vpd_n) v(xdut.strobe) i(Vsup) v(DONE) v(CODE0) v(CODE1) v(CODE2) v(CODE3) v(CODE4) v(CODE5) v(xdut.half) v(xdut.quarter)
.endc
.end
