WAKELOCK-CAPTRIM comparator: preamp and StrongARM latch

.param tper=5n
.param tedge=40p
.param ntrial=10
.param dstart=4m
.param ttrial={3*tper}
.param tsearch={tper+ntrial*ttrial}
.param tstop={tsearch+8*ttrial+tper}
.param vcm={0.2*vdd+0.58}

* Supplies, preamp current measured on its own pin
Vsup VDD 0 {vdd}
Vss VSS 0 0
Vipa VDD vdd_pa 0

* Bias from beta_ref, as in the top: its preamp leg into the preamp through a 0 V ammeter,
* its other legs into the mirror diodes of the blocks they feed in the top
Xbias VDD VSS iod ior ipd ib_m isf1 isf2 beta_ref
Vipb ib_m IB 0
* osc_core's tail reference diodes
XDOD iod iod VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XDOR ior ior VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1
* gilbert_pd's reference diode
XDPD ipd ipd VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 m=1
* sf_out's tail diodes
XDS1 isf1 isf1 VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 m=1
XDS2 isf2 isf2 VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 m=1
* The reference's wanted state, for the operating point only
.nodeset v(xbias.vn)=0.35 v(xbias.vp)=0.7

* Strobe and reset through kit buffers, 40 ps edges at the sources
Vstb sstb VSS PULSE(0 {vdd} {tper} {tedge} {tedge} {tper/2-tedge} {tper})
Xbstb STROBE sstb VDD VSS sg13g2_buf_2
Vrst srst VSS PWL(0 0 3n 0 {3n+tedge} {vdd})
Xbrst RST_N srst VDD VSS sg13g2_buf_2

* Differential input: search accumulator plus test level
Vtst tst VSS PWL(0 0
+ {tsearch} 0 {tsearch+tedge} 1m
+ {tsearch+ttrial} 1m {tsearch+ttrial+tedge} -1m
+ {tsearch+2*ttrial} -1m {tsearch+2*ttrial+tedge} 0.5m
+ {tsearch+3*ttrial} 0.5m {tsearch+3*ttrial+tedge} -0.5m
+ {tsearch+4*ttrial} -0.5m {tsearch+4*ttrial+tedge} 0.2m
+ {tsearch+5*ttrial} 0.2m {tsearch+5*ttrial+tedge} -0.2m
+ {tsearch+6*ttrial} -0.2m {tsearch+6*ttrial+tedge} 0.1m
+ {tsearch+7*ttrial} 0.1m {tsearch+7*ttrial+tedge} -0.1m)
Bsp sp VSS V={vcm}+0.5*(v(acc)+v(tst))
Bsn sn VSS V={vcm}-0.5*(v(acc)+v(tst))

* Multiplier output: its last filter resistor, 2.6 k rppd a side, and wires
XR2P sp INP VSS rppd w=1e-6 l=10e-6 m=1 b=0
XR2N sn INN VSS rppd w=1e-6 l=10e-6 m=1 b=0
XCWP INP VSS cparasitic C=10f
XCWN INN VSS cparasitic C=10f

* Comparator as in the top
Xpa vdd_pa VSS INP INN pa_p pa_n IB preamp
Xsa VDD VSS pa_p pa_n STROBE RST_N CMP strongarm

* CMP load: one kit buffer
Xload cmp_buf CMP VDD VSS sg13g2_buf_1

* Binary search: read CMP 0.9 cycle after each third strobe, step down if high.
* The gate pulse's area is 0.52 ns, so each step is dstart/2^k on 1 nF.
Vgate gate VSS PULSE(0 1 {3.9*tper} 20p 20p 0.5n {ttrial})
Bacc VSS acc I=v(gate)*(time<{tsearch}?1:0)*{dstart}*pow(0.5,floor((time-{3*tper})/{ttrial}))
+ *(v(CMP)>{0.5*vdd}?-1:1)*1n/0.52n
Cacc acc VSS 1n
Racc acc VSS 1e12

.csparam vdd={vdd}
.csparam tper={tper}
.csparam ttrial={ttrial}
.csparam tsearch={tsearch}
.csparam tstop={tstop}

.control
save CMP acc pa_p pa_n i(Vipa) i(Vipb) xsa.op xsa.on
let vhalf = 0.5*vdd
tran 10p $&tstop 0 50p

* Trip point: the accumulator after the last step
meas tran trip_v find v(acc) at=$&tsearch
let offset_mv = trip_v*1e3

* Test trials +-1000, +-500, +-200, +-100 uV. The strobes before a trial's
* last one already see its sign, so the latch itself must have split by
* 0.45 cycle (strobe still high) and CMP must hold the sign 0.98 cycle after it.
let lat = v(xsa.op) - v(xsa.on)
let undecided = abs(lat) lt vhalf
let ok = vector(8)
let tdec = vector(8)
let k = 0
repeat 8
  let ts = tsearch + 2*tper + k*ttrial
  let tl = ts + 0.45*tper
  let td = ts + 0.98*tper
  let tend = ts + tper/2
  let sgn = 1 - 2*(floor(k/2) ne k/2)
  let lats = sgn*lat
  meas tran cmp_v find v(CMP) at=$&td
  meas tran split_v find lats at=$&tl
  meas tran undecided_s integ undecided from=$&ts to=$&tend
  let tdec[k] = undecided_s
  let want = sgn gt 0
  let got = cmp_v gt vhalf
  let ok[k] = (want eq got) and (split_v gt vhalf)
  let k = k + 1
end
let lv = vector(4)
let lv[0] = 1000
let lv[1] = 500
let lv[2] = 200
let lv[3] = 100
* Smallest level passed with both signs, every larger level passed too
let resolve = 1e4
let alive = 1
let j = 0
repeat 4
  let alive = alive and ok[2*j] and ok[2*j+1]
  if alive
    let resolve = lv[j]
  end
  let j = j + 1
end

* Preamp gain from the +-1 mV trials, just before their strobe
let tp = tsearch + 2*tper - 0.2n
let tn = tp + ttrial
let vpa = v(pa_p) - v(pa_n)
meas tran vpa_plus find vpa at=$&tp
meas tran vpa_minus find vpa at=$&tn
let gain = (vpa_plus - vpa_minus)/2m

* Preamp supply current over the last four cycles
let t2 = tstop - tper
let t1 = t2 - 4*tper
meas tran ipa_a avg i(Vipa) from=$&t1 to=$&t2
let idd = ipa_a*1e6
* The bias the preamp receives from beta_ref, over the same cycles
meas tran ipb_a avg i(Vipb) from=$&t1 to=$&t2
let ibias_ua = ipb_a*1e6

echo "offset_mv = $&offset_mv"
echo "resolve_uv = $&resolve"
echo "gain = $&gain"
echo "idd_ua = $&idd"
echo "ibias_ua = $&ibias_ua"
* Undecided time at +-100 uV, from the strobe source's edge
let tslow = max(tdec[6], tdec[7])*1e9
echo "decide_ns = $&tslow"
.endc
.end
