WAKELOCK-CAPTRIM trim bank capacitance and Q at 8 GHz, on the reference tank of the oscillator pair

.param fac=8e9

* The reference tank of ilo_pair, inductors removed: differential test source through 50 ohm,
* tank nodes at VDD as on the inductor. The detector's tank is held at VDD the same way.
* The cores are unbiased (no mirror current, injection gates and acq at 0 V), so the reference
* tank's capacitance is the bank's, the fixed cmim's and the core devices' at rest; steps and
* DNL are the bank's alone, and the Q is that of the whole tank less its inductor.
Vp sp 0 dc {vdd} ac 0.5
Vn sn 0 dc {vdd} ac 0.5 180
Rp sp P 50
Rn sn N 50
Vdp sdp 0 dc {vdd}
Rdp sdp TDP 50
Rdn sdp TDN 50

* Code, half and quarter cells through 1 kohm
Vb0 sb0 0 0
Vb1 sb1 0 0
Vb2 sb2 0 0
Vb3 sb3 0 0
Vb4 sb4 0 0
Vb5 sb5 0 0
Vhalf shalf 0 0
Vquarter squarter 0 0
Rb0 sb0 B0 1k
Rb1 sb1 B1 1k
Rb2 sb2 B2 1k
Rb3 sb3 B3 1k
Rb4 sb4 B4 1k
Rb5 sb5 B5 1k
Rhalf shalf HALF 1k
Rquarter squarter QUARTER 1k

Xilo VDD 0 TDP TDN P N ACQ B0 B1 B2 B3 B4 B5 HALF QUARTER 0 0
+ GDSP GDSN GDAP GDAN VBD GRSP GRSN GRAP GRAN VBR ilo_pair
Vdd VDD 0 {vdd}
Vacq ACQ 0 0
Rgdsp GDSP 0 10k
Rgdsn GDSN 0 10k
Rgdap GDAP 0 10k
Rgdan GDAN 0 10k
Rgrsp GRSP 0 10k
Rgrsn GRSN 0 10k
Rgrap GRAP 0 10k
Rgran GRAN 0 10k

.csparam vdd={vdd}
.csparam fac={fac}

.control
let w = 2 * pi * fac
let cdiff = vector(64)
let qbank = vector(64)
* Code 32 with the half cell on, then the quarter cell on
let coffset = vector(2)
let qoffset = vector(2)

* Every code, half and quarter cells off
let code = 0
repeat 64
  let bit = 0
  let rest = code
  repeat 6
    let level = (rest - 2 * floor(rest / 2)) * vdd
    let rest = floor(rest / 2)
    alter vb$&bit dc = $&level
    let bit = bit + 1
  end
  ac lin 1 $&fac $&fac
  let yd = (i(vn) - i(vp)) / 2 / (v(P) - v(N))
  let cdiff[code] = imag(yd) / w
  let qbank[code] = imag(yd) / real(yd)
  destroy
  let code = code + 1
end

* Code 32 with the half cell on
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
alter vb3 dc = 0
alter vb4 dc = 0
alter vb5 dc = $&vdd
alter vhalf dc = $&vdd
ac lin 1 $&fac $&fac
let yd = (i(vn) - i(vp)) / 2 / (v(P) - v(N))
let coffset[0] = imag(yd) / w
let qoffset[0] = imag(yd) / real(yd)
destroy

* Code 32 with the quarter cell on
alter vhalf dc = 0
alter vquarter dc = $&vdd
ac lin 1 $&fac $&fac
let yd = (i(vn) - i(vp)) / 2 / (v(P) - v(N))
let coffset[1] = imag(yd) / w
let qoffset[1] = imag(yd) / real(yd)
destroy

* Steps and their spread
let steps = cdiff[1,63] - cdiff[0,62]
let mean = (cdiff[63] - cdiff[0]) / 63
let dnl = abs(steps / mean - 1)
let step_max_af = 1e18 * vecmax(steps)
let step_min_af = 1e18 * vecmin(steps)
let step_mean_af = 1e18 * mean
let dnl_max_lsb = vecmax(dnl)
let dnl_max_af = dnl_max_lsb * step_mean_af
let half_af = 1e18 * (coffset[0] - cdiff[32])
let quarter_af = 1e18 * (coffset[1] - cdiff[32])
let half_lsb = half_af / step_mean_af
let quarter_lsb = quarter_af / step_mean_af
let q_min = vecmin(qbank)
if vecmin(qoffset) < q_min
  let q_min = vecmin(qoffset)
end
let c0_ff = 1e15 * cdiff[0]
let c32_ff = 1e15 * cdiff[32]
let c32h_ff = 1e15 * coffset[0]
let c63_ff = 1e15 * cdiff[63]
let q0 = qbank[0]
let q63 = qbank[63]
print step_max_af step_min_af step_mean_af dnl_max_lsb dnl_max_af half_af half_lsb quarter_af quarter_lsb q_min q0 q63 c0_ff c32_ff c32h_ff c63_ff

* Each code's capacitance for the datasheet's trim plot (make datasheet-plots): echo keeps 6 digits,
* so the change from code 0 is written in aF beside the whole in fF
echo "code c_ff dc_af" > bank_codes.txt
let code = 0
repeat 64
  let c_ff = 1e15 * cdiff[code]
  let dc_af = 1e18 * (cdiff[code] - cdiff[0])
  echo "$&code $&c_ff $&dc_af" >> bank_codes.txt
  let code = code + 1
end
.endc
.end
