WAKELOCK-CAPTRIM device voltages of the locked pair, sense and acquisition
.include $ROOT/netlist/ind_diff.spice
.include $ROOT/netlist/ilo_pair.spice
.include $ROOT/benches/injection.inc

.param inoise=2u
.param tpre=24n
.param tsense=15n
.param tacq=15n
.param twin=3n
.param tedge=50p
.param ton={tpre+tsense}
.param tstop={ton+tacq}

* Supply with its package, at its operating point from the start:
* from a ramp the injection gates' bias takes ~100 ns to settle
Vsup vsup 0 {vdd}
Rsup vsup vpkg 0.5
Lsup vpkg VDD 1n
Cdec VDD vdec 1n
Rdec vdec 0 0.1

* Bias: stands for beta_ref's PMOS mirror outputs, 20 uA each from VDD
Iibd VDD ibd 20u
Iibr VDD ibr 20u

* Injection tone, off until the prefix has measured the detector
Vinjp sinjp 0 SIN(0 0 8.2e9 0 0 0)
Vinjn sinjn 0 SIN(0 0 8.2e9 0 0 180)
Vinjqp sinjqp 0 SIN(0 0 8.2e9 0 0 90)
Vinjqn sinjqn 0 SIN(0 0 8.2e9 0 0 270)
Rinjp sinjp INJ_P 50
Rinjn sinjn INJ_N 50
Rinjqp sinjqp INJQ_P 50
Rinjqn sinjqn INJQ_N 50

* Code 32 with the half cell on; acq from ton
Vlow slo 0 0
Vb5 sb5 0 {vdd}
Vacq sacq 0 PWL(0 0 {ton} 0 {ton+tedge} {vdd})
Rb0 slo b0 1k
Rb1 slo b1 1k
Rb2 slo b2 1k
Rb3 slo b3 1k
Rb4 slo b4 1k
Rb5 sb5 b5 1k
Rhalf sb5 bh 1k
Racq sacq acq 1k

* Start-up kicks, seeded
Ikickd tdp tdn dc 0 trrandom(2 10p 0 {inoise})
Ikickr trp trn dc 0 trrandom(2 10p 0 {inoise})

* Oscillator pair at the top, with its inductors and injection networks
Xilo VDD 0 tdp tdn trp trn acq b0 b1 b2 b3 b4 b5 bh ibd ibr
+ gdsp gdsn gdap gdan vbd grsp grsn grap gran vbr ilo_pair
Xld tdp tdn VDD ind_diff
Xlr trp trn VDD ind_diff
Xid INJ_P INJ_N gdsp gdsn gdap gdan vbd 0 inj_net
Xir INJQ_P INJQ_N grsp grsn grap gran vbr 0 inj_net

.csparam vinj={vinj}
.csparam tpre={tpre}
.csparam ton={ton}
.csparam twin={twin}
.csparam tstop={tstop}

.control
* meas echoes each result: only the figures below are printed
define hi2(va, vb) ((va) + (vb) + abs((va) - (vb))) / 2
define lo2(va, vb) ((va) + (vb) - abs((va) - (vb))) / 2
define span3(va, vb, vc) hi2(hi2(va, vb), vc) - lo2(lo2(va, vb), vc)

* Every terminal of the cores and the banks' switches
save v(VDD) v(acq) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(bh)
foreach osc d r
  save v(t{$osc}p) v(t{$osc}n) v(g{$osc}sp) v(g{$osc}sn) v(g{$osc}ap) v(g{$osc}an) v(vb{$osc}) v(ib{$osc})
  save v(xilo.xo{$osc}.tail) v(xilo.xo{$osc}.ss) v(xilo.xo{$osc}.sa) v(xilo.xo{$osc}.xa)
  save v(xilo.xo{$osc}.vbp) v(xilo.xo{$osc}.vls)
  foreach k 0 1 2 3 4 5 h
    save v(xilo.xb{$osc}.sp{$k}) v(xilo.xb{$osc}.sn{$k})
  end
end

* Free-running at code 32: the detector's frequency
stop when time = $&tpre
tran 1p $&tstop 0 2p
let vdet = v(tdp) - v(tdn)
let tfrom = tpre - 4n
meas tran tdet1 when vdet=0 rise=1 from=$&tfrom to=$&tpre > /dev/null
meas tran tdet2 when vdet=0 rise=25 from=$&tfrom to=$&tpre > /dev/null
let finj = 24 / (tdet2 - tdet1)

* Injection at the detector's frequency, reference 90 deg ahead
alter vinjp sin = [ 0 $&vinj $&finj $&tpre 0 0 ]
alter vinjn sin = [ 0 $&vinj $&finj $&tpre 0 180 ]
alter vinjqp sin = [ 0 $&vinj $&finj $&tpre 0 90 ]
alter vinjqn sin = [ 0 $&vinj $&finj $&tpre 0 270 ]
resume

* Largest drain-source, gate-source or gate-drain voltage of any device, at each time.
* The drain-bulk junctions are tracked apart: they break down above 12 V (NMOS junction
* breakdown, the kit's process specification), while 1.5 V bounds the gate and channel.
let vall = 0 * v(VDD)
let vjct = 0 * v(VDD)
foreach osc d r
  let p = v(t{$osc}p)
  let n = v(t{$osc}n)
  let tail = v(xilo.xo{$osc}.tail)
  let ss = v(xilo.xo{$osc}.ss)
  let sa = v(xilo.xo{$osc}.sa)
  let xa = v(xilo.xo{$osc}.xa)
  let vbp = v(xilo.xo{$osc}.vbp)
  let vls = v(xilo.xo{$osc}.vls)
  let vbi = v(vb{$osc})
  let ib = v(ib{$osc})
  let vss = 0 * p
* M1, M2, MB, M0
  let vall = hi2(vall, span3(p, n, tail))
  let vall = hi2(vall, span3(ib, ib, vss))
  let vall = hi2(vall, span3(tail, ib, vss))
  let vjct = hi2(vjct, hi2(p, n))
* M3, M4, M5: sense segment
  let vall = hi2(vall, span3(n, v(g{$osc}sp), ss))
  let vall = hi2(vall, span3(p, v(g{$osc}sn), ss))
  let vall = hi2(vall, span3(ss, ib, vss))
* M6, M7, M9, M8: acquisition segment
  let vall = hi2(vall, span3(n, v(g{$osc}ap), sa))
  let vall = hi2(vall, span3(p, v(g{$osc}an), sa))
  let vall = hi2(vall, span3(sa, v(acq), xa))
  let vall = hi2(vall, span3(xa, ib, vss))
* MNA, MPA, MPB, M3R: gate bias replica
  let vall = hi2(vall, span3(vbp, ib, vss))
  let vall = hi2(vall, span3(vbp, vbp, v(VDD)))
  let vall = hi2(vall, span3(vbi, vbp, v(VDD)))
  let vall = hi2(vall, span3(vbi, vbi, vls))
end

* Trim bank: switch with its gate, and its two pull-downs
foreach k 0 1 2 3 4 5 h
  let sp = v(xilo.xbr.sp{$k})
  let sn = v(xilo.xbr.sn{$k})
  let vss = 0 * sp
  let vall = hi2(vall, span3(sp, v(b{$k}), sn))
  let vall = hi2(vall, span3(sp, v(VDD), vss))
  let vall = hi2(vall, span3(sn, v(VDD), vss))
end

* Dummy bank, gates on either rail
foreach k 0 1 2 3 4 5 h
  let sp = v(xilo.xbd.sp{$k})
  let sn = v(xilo.xbd.sn{$k})
  let vss = 0 * sp
  let vall = hi2(vall, hi2(span3(sp, vss, sn), span3(sp, v(VDD), sn)))
  let vall = hi2(vall, hi2(span3(sp, v(VDD), vss), span3(sn, v(VDD), vss)))
end

* Last few ns of each mode
let ta = ton - twin
meas tran vsense max vall from=$&ta to=$&ton > /dev/null
let ta = tstop - twin
meas tran vacq max vall from=$&ta to=$&tstop > /dev/null
let ta = ton - twin
meas tran vjmax max vjct from=$&ta to=$&tstop > /dev/null
let vdev_sense_v = vsense
let vdev_acq_v = vacq
let vdev_max_v = hi2(vsense, vacq)
let vdev_junction_v = vjmax
let finj_mhz = finj / 1e6
print vdev_max_v vdev_sense_v vdev_acq_v vdev_junction_v finj_mhz
.endc
.end
