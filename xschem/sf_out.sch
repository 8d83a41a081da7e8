v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p0 lab=VDD}
C {iopin.sym} -200 -370 0 0 {name=p1 lab=VSS}
C {ipin.sym} -200 -340 0 0 {name=p2 lab=IN}
C {opin.sym} -200 -310 0 0 {name=p3 lab=OUT}
C {ipin.sym} -200 -280 0 0 {name=p4 lab=IB}
T {NMOS source follower, off-chip output} 0 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MF l=0.13u w=80u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {follower: wide and short for the least Vgs at 0.3 mA, out 0.25 V at slow} 45 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MB l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l5 sig_type=std_logic lab=IB}
C {lab_pin.sym} -20 300 0 0 {name=l6 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 330 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {mirror input: 20 uA} 45 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MT l=0.5u w=60u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l9 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 380 300 0 0 {name=l10 sig_type=std_logic lab=IB}
C {lab_pin.sym} 420 330 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 300 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {sink 0.3 mA: 1:15, same finger as MB, low density for the least Vdsat} 445 290 0 0 0.2 0.2 {}
