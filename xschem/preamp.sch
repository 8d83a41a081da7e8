v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -320 0 0 {name=p3 lab=INP}
C {ipin.sym} -300 -280 0 0 {name=p4 lab=INN}
C {opin.sym} -300 -240 0 0 {name=p5 lab=OUTP}
C {opin.sym} -300 -200 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -300 -160 0 0 {name=p7 lab=IB}
T {Preamplifier ahead of the latch} -300 -560 0 0 0.5 0.5 {}
T {bias} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MREF l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {mirror input: 20 uA} 45 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MT l=1u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 300 0 0 {name=l6 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 330 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {tail 0.2 mA: 1:10, L 1 um for output resistance} 45 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CIB model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l9 sig_type=std_logic lab=IB}
C {lab_pin.sym} 0 630 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {mirror gate decoupling} 45 590 0 0 0.2 0.2 {}
T {gain stage} 600 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M1 l=1u w=200u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l11 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 580 0 0 0 {name=l12 sig_type=std_logic lab=INP}
C {lab_pin.sym} 620 30 0 1 {name=l13 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 0 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {200 um2 a side: the comparator's offset measured 0.75 mV sigma over 24 samples at 100 um2, 0.57 at 200; gm/Id near weak inversion} 645 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M2 l=1u w=200u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l15 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 580 300 0 0 {name=l16 sig_type=std_logic lab=INN}
C {lab_pin.sym} 620 330 0 1 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 300 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {input about 1.6 pF a side: the offset row, not the filter, sets the area (pd t63 34.3 against 32.8 ns)} 645 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=RLP w=6u l=98u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 570 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 630 0 0 {name=l20 sig_type=std_logic lab=OUTP}
T {4.3 k: gain 5 to 6, 0.43 V drop; 6 um wide for 0.2% match} 645 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 800 0 0 {name=RLN w=6u l=98u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 770 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 830 0 0 {name=l22 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/cap_cpara.sym} 600 1000 0 0 {name=CWP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 970 0 0 {name=l23 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 600 1030 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {wires to the latch, estimated} 645 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1150 0 0 {name=CWN model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 1120 0 0 {name=l25 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 600 1180 0 0 {name=l26 sig_type=std_logic lab=VSS}
