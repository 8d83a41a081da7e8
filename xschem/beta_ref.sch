v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p0 lab=VDD}
C {iopin.sym} -200 -370 0 0 {name=p1 lab=VSS}
C {opin.sym} -200 -340 0 0 {name=p2 lab=IOD}
C {opin.sym} -200 -310 0 0 {name=p3 lab=IOR}
C {opin.sym} -200 -280 0 0 {name=p4 lab=IPD}
C {opin.sym} -200 -250 0 0 {name=p5 lab=IPA}
C {opin.sym} -200 -220 0 0 {name=p6 lab=ISF1}
C {opin.sym} -200 -190 0 0 {name=p7 lab=ISF2}
T {Beta-multiplier current reference} 0 -560 0 0 0.4 0.4 {}
T {core: K = 4, weak inversion} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M3 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vp}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vn}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {mirror 1:1, as every output leg} 45 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M4 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=vp}
C {lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=vp}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {PMOS diode, 20 uA} 445 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M1 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l9 sig_type=std_logic lab=vn}
C {lab_pin.sym} -20 300 0 0 {name=l10 sig_type=std_logic lab=vn}
C {lab_pin.sym} 20 330 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {NMOS diode, W/L 8, weak inversion at 20 uA} 45 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M2 l=1u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l13 sig_type=std_logic lab=vp}
C {lab_pin.sym} 380 300 0 0 {name=l14 sig_type=std_logic lab=vn}
C {lab_pin.sym} 420 330 0 1 {name=l15 sig_type=std_logic lab=vr}
C {lab_pin.sym} 420 300 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {4 x M1: I R = n Vt ln 4, loop gain about 0.5} 445 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 600 0 0 {name=RS w=1e-6 l=16e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 570 0 0 {name=l17 sig_type=std_logic lab=vr}
C {lab_pin.sym} 420 630 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {4.1 k: sets 20 uA at tt} 465 590 0 0 0.2 0.2 {}
T {start-up} 1000 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MS1 l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 30 0 1 {name=l21 sig_type=std_logic lab=x}
C {lab_pin.sym} 1020 0 0 1 {name=l22 sig_type=std_logic lab=VDD}
T {weak pull-up, about 1 uA} 1045 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=MS2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l23 sig_type=std_logic lab=x}
C {lab_pin.sym} 980 300 0 0 {name=l24 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1020 330 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 300 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {pulls x low once vn is up} 1045 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=MS3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l27 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1380 300 0 0 {name=l28 sig_type=std_logic lab=x}
C {lab_pin.sym} 1420 330 0 1 {name=l29 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1420 300 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {kick: vp to vn while x is high, off in use} 1445 290 0 0 0.2 0.2 {}
T {mirror outputs, 20 uA each} 2000 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MO1 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 0 0 0 {name=l32 sig_type=std_logic lab=vp}
C {lab_pin.sym} 2020 30 0 1 {name=l33 sig_type=std_logic lab=IOD}
C {lab_pin.sym} 2020 0 0 1 {name=l34 sig_type=std_logic lab=VDD}
T {W/L 16 at L = 0.5u: 6 pF of gate at L = 2u held the start-up for 150 ns} 2045 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MO2 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2380 0 0 0 {name=l36 sig_type=std_logic lab=vp}
C {lab_pin.sym} 2420 30 0 1 {name=l37 sig_type=std_logic lab=IOR}
C {lab_pin.sym} 2420 0 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MO3 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2780 0 0 0 {name=l40 sig_type=std_logic lab=vp}
C {lab_pin.sym} 2820 30 0 1 {name=l41 sig_type=std_logic lab=IPD}
C {lab_pin.sym} 2820 0 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=MO4 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 300 0 0 {name=l44 sig_type=std_logic lab=vp}
C {lab_pin.sym} 2020 330 0 1 {name=l45 sig_type=std_logic lab=IPA}
C {lab_pin.sym} 2020 300 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 300 0 0 {name=MO5 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2380 300 0 0 {name=l48 sig_type=std_logic lab=vp}
C {lab_pin.sym} 2420 330 0 1 {name=l49 sig_type=std_logic lab=ISF1}
C {lab_pin.sym} 2420 300 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 300 0 0 {name=MO6 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 270 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2780 300 0 0 {name=l52 sig_type=std_logic lab=vp}
C {lab_pin.sym} 2820 330 0 1 {name=l53 sig_type=std_logic lab=ISF2}
C {lab_pin.sym} 2820 300 0 1 {name=l54 sig_type=std_logic lab=VDD}
