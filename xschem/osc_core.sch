v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p0 lab=P}
C {iopin.sym} -200 -370 0 0 {name=p1 lab=N}
C {ipin.sym} -200 -340 0 0 {name=p2 lab=ACQ}
C {ipin.sym} -200 -310 0 0 {name=p3 lab=GSP}
C {ipin.sym} -200 -280 0 0 {name=p4 lab=GSN}
C {ipin.sym} -200 -250 0 0 {name=p5 lab=GAP}
C {ipin.sym} -200 -220 0 0 {name=p6 lab=GAN}
C {opin.sym} -200 -190 0 0 {name=p7 lab=VBI}
C {ipin.sym} -200 -160 0 0 {name=p8 lab=IB}
C {iopin.sym} -200 -130 0 0 {name=p9 lab=VDD}
C {iopin.sym} -200 -100 0 0 {name=p10 lab=VSS}
T {Cross-coupled NMOS oscillator core} 0 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=P}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=N}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {cross-coupled pair: gm about 2x the tank loss at slow} 45 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=N}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=P}
C {lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MB l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l9 sig_type=std_logic lab=IB}
C {lab_pin.sym} -20 300 0 0 {name=l10 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 330 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {mirror input: 20 uA} 45 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=M0 l=0.5u w=50u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l13 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 280 300 0 0 {name=l14 sig_type=std_logic lab=IB}
C {lab_pin.sym} 320 330 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 300 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {tail 0.5 mA: mirror 1:25, swing near 1.1 Vpp at tt} 345 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=CIB model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l17 sig_type=std_logic lab=IB}
C {lab_pin.sym} 600 330 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {mirror gate decoupling} 645 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M3 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l19 sig_type=std_logic lab=N}
C {lab_pin.sym} -20 600 0 0 {name=l20 sig_type=std_logic lab=GSP}
C {lab_pin.sym} 20 630 0 1 {name=l21 sig_type=std_logic lab=SS}
C {lab_pin.sym} 20 600 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {sense injection pair: class A, 0.1 mA a device} 45 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=M4 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l23 sig_type=std_logic lab=P}
C {lab_pin.sym} 280 600 0 0 {name=l24 sig_type=std_logic lab=GSN}
C {lab_pin.sym} 320 630 0 1 {name=l25 sig_type=std_logic lab=SS}
C {lab_pin.sym} 320 600 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=M5 l=0.5u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 1 {name=l27 sig_type=std_logic lab=SS}
C {lab_pin.sym} 280 900 0 0 {name=l28 sig_type=std_logic lab=IB}
C {lab_pin.sym} 320 930 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 900 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {sense tail 0.2 mA: 1:10, tracks the core tail} 345 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M6 l=0.13u w=14u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l31 sig_type=std_logic lab=N}
C {lab_pin.sym} -20 1200 0 0 {name=l32 sig_type=std_logic lab=GAP}
C {lab_pin.sym} 20 1230 0 1 {name=l33 sig_type=std_logic lab=SA}
C {lab_pin.sym} 20 1200 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {acquisition pair: 3.5x the sense pair at equal density} 45 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=M7 l=0.13u w=14u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 1 {name=l35 sig_type=std_logic lab=P}
C {lab_pin.sym} 280 1200 0 0 {name=l36 sig_type=std_logic lab=GAN}
C {lab_pin.sym} 320 1230 0 1 {name=l37 sig_type=std_logic lab=SA}
C {lab_pin.sym} 320 1200 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1500 0 0 {name=M9 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1470 0 1 {name=l39 sig_type=std_logic lab=SA}
C {lab_pin.sym} 280 1500 0 0 {name=l40 sig_type=std_logic lab=ACQ}
C {lab_pin.sym} 320 1530 0 1 {name=l41 sig_type=std_logic lab=XA}
C {lab_pin.sym} 320 1500 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {acquisition switch: tail on only with ACQ high} 345 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1800 0 0 {name=M8 l=0.5u w=70u ng=35 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1770 0 1 {name=l43 sig_type=std_logic lab=XA}
C {lab_pin.sym} 280 1800 0 0 {name=l44 sig_type=std_logic lab=IB}
C {lab_pin.sym} 320 1830 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1800 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {acquisition tail 0.7 mA: 1:35} 345 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MNA l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l47 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 880 0 0 0 {name=l48 sig_type=std_logic lab=IB}
C {lab_pin.sym} 920 30 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {replica current 25 uA} 945 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=MPA l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -330 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -300 0 0 {name=l52 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 920 -270 0 1 {name=l53 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 920 -300 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MPB l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -300 0 0 {name=l56 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1220 -270 0 1 {name=l57 sig_type=std_logic lab=VBI}
C {lab_pin.sym} 1220 -300 0 1 {name=l58 sig_type=std_logic lab=VDD}
T {PMOS mirror 1:1} 1245 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M3R l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l59 sig_type=std_logic lab=VBI}
C {lab_pin.sym} 1180 0 0 0 {name=l60 sig_type=std_logic lab=VBI}
C {lab_pin.sym} 1220 30 0 1 {name=l61 sig_type=std_logic lab=VLS}
C {lab_pin.sym} 1220 0 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {replica of M3 at its current density} 1245 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1220 200 0 0 {name=RLS w=0.5u l=25.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1220 170 0 0 {name=l63 sig_type=std_logic lab=VLS}
C {lab_pin.sym} 1220 230 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {lift 0.33 V: injection sources above 0.3 V} 1265 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=CBI model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l65 sig_type=std_logic lab=VBI}
C {lab_pin.sym} 1500 30 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {bias decoupling} 1545 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CF1 model=cap_cmim w=5.37u l=5.37u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l67 sig_type=std_logic lab=P}
C {lab_pin.sym} 600 30 0 0 {name=l68 sig_type=std_logic lab=N}
T {fixed tank cmim, two antiparallel halves: 88 fF diff; sets f0 with the bank, the drawn wire and the inductor's own capacitance (netlist/ind_diff.spice)} 645 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 150 0 0 {name=CF2 model=cap_cmim w=5.37u l=5.37u m=1 spiceprefix=X}
C {lab_pin.sym} 600 120 0 0 {name=l69 sig_type=std_logic lab=N}
C {lab_pin.sym} 600 180 0 0 {name=l70 sig_type=std_logic lab=P}
