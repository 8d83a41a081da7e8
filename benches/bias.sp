WAKELOCK-CAPTRIM current reference: start-up, loop gain, output legs

* Supply: ramp from 0 V over 1 us in the transient, full value at the operating point
Vsup vsup 0 dc {vdd} pwl(0 0 1u {vdd})
Rsup vsup VDD 0.5

Xbias VDD 0 iod ior ipd ipa isf1 isf2 beta_ref

* Loads: the blocks' NMOS mirror diodes, each through a 0 V sense source
Vs1 iod d1 0
XD1 d1 d1 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
Vs2 ior d2 0
XD2 d2 d2 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
Vs3 ipd d3 0
XD3 d3 d3 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
Vs4 ipa d4 0
XD4 d4 d4 0 0 sg13_lv_nmos w=2u l=1u ng=1
Vs5 isf1 d5 0
XD5 d5 d5 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
Vs6 isf2 d6 0
XD6 d6 d6 0 0 sg13_lv_nmos w=4u l=0.5u ng=1

* Loop gain by Blackman: current into the NMOS diode node vn, loop alive and then
* killed by holding the PMOS gate node vp to VDD in AC; T = 1 - Z_killed / Z_alive
Iinj 0 xbias.vn dc 0 ac 1
Ckill xbias.vp VDD 1e-18

* Wanted state for the operating point only; the transient starts from 0 V (uic)
.nodeset v(xbias.vn)=0.35 v(xbias.vp)=0.7

.control
set num_threads=1

* Intended operating point
op
let iop = i(vs1)
set iopv = "$&iop"
let iref_ua = iop * 1e6
let idd_ua = -i(vsup) * 1e6
echo "iref_ua = $&iref_ua"
echo "idd_ua = $&idd_ua"

* Output leg: load node raised 0.3 V
alter vs1 dc=0.3
op
let iout_dv_pct = 100 * (i(vs1) - $iopv) / $iopv
echo "iout_dv_pct = $&iout_dv_pct"
alter vs1 dc=0

* Loop gain, loop alive then killed
ac dec 20 1k 100G
let zalive = v(xbias.vn)
set palive = $curplot
alter ckill 1
ac dec 20 1k 100G
let tloop = mag(1 - v(xbias.vn) / {$palive}.zalive)
let loop_gain_max = vecmax(tloop)
echo "loop_gain_max = $&loop_gain_max"
alter ckill 1e-18

* Start-up from a supply ramp from 0 V, no initial conditions
tran 5n 8u uic
meas tran istart avg i(vs1) from=7u to=8u
let start_ratio = istart / $iopv
echo "start_ratio = $&start_ratio"
let ilow = 0.95 * $iopv
meas tran t_start when i(vs1)=$&ilow rise=1
.endc
.end
