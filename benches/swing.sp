WAKELOCK-CAPTRIM start-up from rest and tank swing
.include $ROOT/netlist/ind_diff.spice
.include $ROOT/netlist/captrim.spice
.include $ROOT/build/kicks.inc

.param tramp=5n
.param tstop=100n

* Supply ramp from rest, with its package
Vsup vsup 0 PWL(0 0 {tramp} {vdd})
Rsup vsup vpkg 0.5
Lsup vpkg VDD 1n
Cdec VDD vdec 1n
Rdec vdec 0 0.1

* Injection pads at rest through the source's 50 ohm
Rinjp INJ_P 0 50
Rinjn INJ_N 0 50
Rinjqp INJQ_P 0 50
Rinjqn INJQ_N 0 50

* Logic outputs in reset: code 32, half and quarter cells on, acq off
Rb0 B0 0 1k
Rb1 B1 0 1k
Rb2 B2 0 1k
Rb3 B3 0 1k
Rb4 B4 0 1k
Rb5 B5 VDD 1k
Rhalf HALF VDD 1k
Rquarter QUARTER VDD 1k
Racq ACQ 0 1k
Rstrobe STROBE 0 1k
Rrstn RST_N VDD 1k

* Start-up kicks, seeded, over the first 60 ns: the start-up from rest at slow ends near 46 ns
* 2 uA rms in 10 ps steps: the tank's and the pair's white noise, about 8 pA/rtHz up to 50 GHz.
Xkickd CS_P CS_N kick60_detector
Xkickr xdut.trp xdut.trn kick60_reference

* Off-chip load
Cphp VPH_P 0 2p
Rphp VPH_P 0 1meg
Cphn VPH_N 0 2p
Rphn VPH_N 0 1meg

Xdut VDD 0 INJ_P INJ_N INJQ_P INJQ_N CS_P CS_N VPH_P VPH_N
+ B0 B1 B2 B3 B4 B5 HALF QUARTER ACQ STROBE RST_N CMP captrim_core

.csparam tstop={tstop}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(CS_P) v(CS_N) v(xdut.trp) v(xdut.trn) i(Vsup)
tran 1p $&tstop 0 2p
echo "tstop = $&tstop" > params.txt
wrdata waves.txt v(CS_P) v(CS_N) v(xdut.trp) v(xdut.trn) i(Vsup)
.endc
.end
