WAKELOCK-CAPTRIM device voltages of the locked pair, sense and acquisition
.include $ROOT/netlist/ind_diff.spice
.include $ROOT/benches/injection.inc

.param inoise=2u
.param tpre=24n
.param tsense=15n
.param tacq=15n
.param tedge=50p
.param ton={tpre+tsense}
.param tstop={ton+tacq}
* Code edges in each mode: the first 2.5 ns after the mode starts, then every 2.5 ns,
* which leaves the last 5 ns of each mode at code 32 again
.param tcode=2.5n
.param tgap=2.5n
.param tlogic=60p
.param s1={tpre+tcode}
.param s2={s1+tgap}
.param s3={s2+tgap}
.param s4={s3+tgap}
.param a1={ton+tcode}
.param a2={a1+tgap}
.param a3={a2+tgap}
.param a4={a3+tgap}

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

* Injection tone, off until the prefix has measured the detector
Vinjp sinjp 0 SIN(0 0 8.2e9 0 0 0)
Vinjn sinjn 0 SIN(0 0 8.2e9 0 0 180)
Vinjqp sinjqp 0 SIN(0 0 8.2e9 0 0 90)
Vinjqn sinjqn 0 SIN(0 0 8.2e9 0 0 270)
Rinjp sinjp INJ_P 50
Rinjn sinjn INJ_N 50
Rinjqp sinjqp INJQ_P 50
Rinjqn sinjqn INJQ_N 50

* Code in each mode: 32 with the offset cells on, then 31 with them off (every cell toggles),
* 32, 0 (bit 5 alone), 32. Edges of 60 ps from 50 ohm, like the logic's kit buffers; a buf_2
* gave bit 5's gates 0.3 ns falling and 0.5 ns rising at fast, so this edge is the harder.
Vlow slo 0 PWL(0 0 {s1} 0 {s1+tlogic} {vdd} {s2} {vdd} {s2+tlogic} 0
+ {a1} 0 {a1+tlogic} {vdd} {a2} {vdd} {a2+tlogic} 0)
Vb5 sb5 0 PWL(0 {vdd} {s1} {vdd} {s1+tlogic} 0 {s2} 0 {s2+tlogic} {vdd}
+ {s3} {vdd} {s3+tlogic} 0 {s4} 0 {s4+tlogic} {vdd}
+ {a1} {vdd} {a1+tlogic} 0 {a2} 0 {a2+tlogic} {vdd}
+ {a3} {vdd} {a3+tlogic} 0 {a4} 0 {a4+tlogic} {vdd})
Vhalf shalf 0 PWL(0 {vdd} {s1} {vdd} {s1+tlogic} 0 {s2} 0 {s2+tlogic} {vdd}
+ {a1} {vdd} {a1+tlogic} 0 {a2} 0 {a2+tlogic} {vdd})
Vquarter squarter 0 PWL(0 {vdd} {s1} {vdd} {s1+tlogic} 0 {s2} 0 {s2+tlogic} {vdd}
+ {a1} {vdd} {a1+tlogic} 0 {a2} 0 {a2+tlogic} {vdd})
Vacq sacq 0 PWL(0 0 {ton} 0 {ton+tedge} {vdd})
Rb0 slo b0 50
Rb1 slo b1 50
Rb2 slo b2 50
Rb3 slo b3 50
Rb4 slo b4 50
Rb5 sb5 b5 50
Rhalf shalf bh 50
Rquarter squarter bq 50
Racq sacq acq 1k

* Start-up kicks, seeded
Ikickd tdp tdn dc 0 trrandom(2 10p 0 {inoise})
Ikickr trp trn dc 0 trrandom(2 10p 0 {inoise})

* Oscillator pair at the top, with its inductors and injection networks
Xilo VDD 0 tdp tdn trp trn acq b0 b1 b2 b3 b4 b5 bh bq ibd ibr
+ gdsp gdsn gdap gdan vbd grsp grsn grap gran vbr ilo_pair
Xld tdp tdn VDD ind_diff
Xlr trp trn VDD ind_diff
Xid INJ_P INJ_N gdsp gdsn gdap gdan vbd 0 inj_net
Xir INJQ_P INJQ_N grsp grsn grap gran vbr 0 inj_net

.csparam vinj={vinj}
.csparam tpre={tpre}
.csparam ton={ton}
.csparam tstop={tstop}

.control
* meas echoes each result: only the figures below are printed
define hi2(va, vb) ((va) + (vb) + abs((va) - (vb))) / 2
define lo2(va, vb) ((va) + (vb) - abs((va) - (vb))) / 2
define span3(va, vb, vc) hi2(hi2(va, vb), vc) - lo2(lo2(va, vb), vc)

* Every terminal of the cores and of the banks' devices, by the extracted core's flat names
* (xilo.xod_tail for the schematic's xilo.xod.tail; the banks' inner nets are labelled in the layout)
save i(Vibd) i(Vibr) v(VDD) v(acq) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(bh) v(bq)
foreach osc d r
  save v(t{$osc}p) v(t{$osc}n) v(g{$osc}sp) v(g{$osc}sn) v(g{$osc}ap) v(g{$osc}an) v(vb{$osc}) v(ib{$osc})
  save v(xilo.xo{$osc}_tail) v(xilo.xo{$osc}_ss) v(xilo.xo{$osc}_sa) v(xilo.xo{$osc}_xa)
  save v(xilo.xo{$osc}_vbp) v(xilo.xo{$osc}_vls)
  foreach k 0 1 2 3 4 5 h q
    save v(xilo.xb{$osc}_g{$k})
  end
* Every block's nodes: bits 1 to 5 are two blocks each (a and b), the others one
  foreach k 0 1a 1b 2a 2b 3a 3b 4a 4b 5a 5b h q
    save v(xilo.xb{$osc}_sp{$k}) v(xilo.xb{$osc}_sn{$k})
    save v(xilo.xb{$osc}_mp{$k}) v(xilo.xb{$osc}_mn{$k})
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
  let tail = v(xilo.xo{$osc}_tail)
  let ss = v(xilo.xo{$osc}_ss)
  let sa = v(xilo.xo{$osc}_sa)
  let xa = v(xilo.xo{$osc}_xa)
  let vbp = v(xilo.xo{$osc}_vbp)
  let vls = v(xilo.xo{$osc}_vls)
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

* Both banks, every device at its own terminals, the gate behind the cell's resistor:
* switch, pull-ups from VDD, cascodes from VDD, pull-downs to VSS
foreach bank bd br
* bit 0, the half and the quarter cell: one block each
  foreach blk 0 h q
    let g = v(xilo.x{$bank}_g{$blk})
    let sp = v(xilo.x{$bank}_sp{$blk})
    let sn = v(xilo.x{$bank}_sn{$blk})
    let mp = v(xilo.x{$bank}_mp{$blk})
    let mn = v(xilo.x{$bank}_mn{$blk})
    let vss = 0 * sp
    let vall = hi2(vall, span3(sp, g, sn))
    let vall = hi2(vall, hi2(span3(sp, g, v(VDD)), span3(sn, g, v(VDD))))
    let vall = hi2(vall, hi2(span3(sp, v(VDD), mp), span3(sn, v(VDD), mn)))
    let vall = hi2(vall, hi2(span3(mp, g, vss), span3(mn, g, vss)))
  end
* bits 1 to 5: blocks a and b, one gate line
  foreach k 1 2 3 4 5
    let g = v(xilo.x{$bank}_g{$k})
    foreach s a b
      let sp = v(xilo.x{$bank}_sp{$k}{$s})
      let sn = v(xilo.x{$bank}_sn{$k}{$s})
      let mp = v(xilo.x{$bank}_mp{$k}{$s})
      let mn = v(xilo.x{$bank}_mn{$k}{$s})
      let vss = 0 * sp
      let vall = hi2(vall, span3(sp, g, sn))
      let vall = hi2(vall, hi2(span3(sp, g, v(VDD)), span3(sn, g, v(VDD))))
      let vall = hi2(vall, hi2(span3(sp, v(VDD), mp), span3(sn, v(VDD), mn)))
      let vall = hi2(vall, hi2(span3(mp, g, vss), span3(mn, g, vss)))
    end
  end
end

* Each mode from its start, code edges and the change of mode included
meas tran vsense max vall from=$&tpre to=$&ton > /dev/null
meas tran vacq max vall from=$&ton to=$&tstop > /dev/null
meas tran vjmax max vjct from=$&tpre to=$&tstop > /dev/null
let vdev_sense_v = vsense
let vdev_acq_v = vacq
let vdev_max_v = hi2(vsense, vacq)
let vdev_junction_v = vjmax
let finj_mhz = finj / 1e6
* The bias each oscillator receives from beta_ref, over the free-running prefix's last 4 ns
meas tran ibd_a avg i(Vibd) from=$&tfrom to=$&tpre > /dev/null
meas tran ibr_a avg i(Vibr) from=$&tfrom to=$&tpre > /dev/null
let ibias_det_ua = 1e6 * ibd_a
let ibias_ref_ua = 1e6 * ibr_a
print vdev_max_v vdev_sense_v vdev_acq_v vdev_junction_v finj_mhz ibias_det_ua ibias_ref_ua
.endc
.end
