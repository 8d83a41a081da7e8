v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -320 0 0 {name=p3 lab=DP}
C {ipin.sym} -300 -280 0 0 {name=p4 lab=DN}
C {ipin.sym} -300 -240 0 0 {name=p5 lab=RP}
C {ipin.sym} -300 -200 0 0 {name=p6 lab=RN}
C {opin.sym} -300 -160 0 0 {name=p7 lab=OUTP}
C {opin.sym} -300 -120 0 0 {name=p8 lab=OUTN}
C {ipin.sym} -300 -80 0 0 {name=p9 lab=IB}
T {Phase detector: two passive (voltage-mode) mixers, no DC through the switches} -300 -560 0 0 0.5 0.5 {}
T {bias} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MREF l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {input diode, 20 uA} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MPD l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l5 sig_type=std_logic lab=pb}
C {lab_pin.sym} -20 160 0 0 {name=l6 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 190 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 160 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {1:1} 60 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=MPB l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 320 0 0 {name=l10 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 350 0 1 {name=l11 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 320 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {PMOS diode} 60 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MPG l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 480 0 0 {name=l14 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 510 0 1 {name=l15 sig_type=std_logic lab=vg}
C {lab_pin.sym} 20 480 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {20 uA into the gm gate bias} 60 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=MGR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l17 sig_type=std_logic lab=vg}
C {lab_pin.sym} -20 640 0 0 {name=l18 sig_type=std_logic lab=vg}
C {lab_pin.sym} 20 670 0 1 {name=l19 sig_type=std_logic lab=vt}
C {lab_pin.sym} 20 640 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {gm replica: vg = its Vgs + vt} 60 620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=RT w=0.5e-6 l=28e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=l21 sig_type=std_logic lab=vt}
C {lab_pin.sym} 0 830 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {14 k: tails 0.2 V above VSS at tt, 0.15 V at cold} 60 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=MPV l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 960 0 0 {name=l24 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 990 0 1 {name=l25 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 20 960 0 1 {name=l26 sig_type=std_logic lab=VDD}
T {15 uA into the output common mode} 60 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1120 0 0 {name=MFR l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l27 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -20 1120 0 0 {name=l28 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 20 1150 0 1 {name=l29 sig_type=std_logic lab=vr}
C {lab_pin.sym} 20 1120 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {follower replica (one MF finger at the follower's density): vcm = VPH + Vgs} 60 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1280 0 0 {name=RV w=0.5e-6 l=34.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1250 0 0 {name=l31 sig_type=std_logic lab=vr}
C {lab_pin.sym} 0 1310 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {VPH about 0.34 V at tt, 0.25 V at cold; vr also biases the switch gates} 60 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1440 0 0 {name=CVR model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1410 0 0 {name=l33 sig_type=std_logic lab=vr}
C {lab_pin.sym} 0 1470 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {decoupling} 60 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1600 0 0 {name=CVC model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1570 0 0 {name=l35 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 0 1630 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {decoupling: 2f ripple on the load return} 60 1580 0 0 0.2 0.2 {}
T {tails} 600 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MTA l=0.5u w=80u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l37 sig_type=std_logic lab=ta}
C {lab_pin.sym} 580 0 0 0 {name=l38 sig_type=std_logic lab=IB}
C {lab_pin.sym} 620 30 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {400 uA (1:20): the pair switches fully on the 0.2 V drive} 660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 160 0 0 {name=MTB l=0.5u w=80u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 130 0 1 {name=l41 sig_type=std_logic lab=tb}
C {lab_pin.sym} 580 160 0 0 {name=l42 sig_type=std_logic lab=IB}
C {lab_pin.sym} 620 190 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 160 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {same for core B} 660 140 0 0 0.2 0.2 {}
T {core A: reference buffered, detector switches} 1200 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MA1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l45 sig_type=std_logic lab=xa1}
C {lab_pin.sym} 1180 0 0 0 {name=l46 sig_type=std_logic lab=gap}
C {lab_pin.sym} 1220 30 0 1 {name=l47 sig_type=std_logic lab=ta}
C {lab_pin.sym} 1220 0 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {narrow gm device: its drain junction and Miller Cgd set the drain pole} 1260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 160 0 0 {name=MA2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 130 0 1 {name=l49 sig_type=std_logic lab=xa2}
C {lab_pin.sym} 1180 160 0 0 {name=l50 sig_type=std_logic lab=gan}
C {lab_pin.sym} 1220 190 0 1 {name=l51 sig_type=std_logic lab=ta}
C {lab_pin.sym} 1220 160 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {0.28 V at the drain at 8.2 GHz} 1260 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 320 0 0 {name=RDA1 w=1e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 290 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 350 0 0 {name=l54 sig_type=std_logic lab=xa1}
T {2.4 k: 0.48 V drop at tt} 1260 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 480 0 0 {name=RDA2 w=1e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 450 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 510 0 0 {name=l56 sig_type=std_logic lab=xa2}
C {sg13g2_pr/cap_cmim.sym} 1200 640 0 0 {name=CXA1 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 610 0 0 {name=l57 sig_type=std_logic lab=xa1}
C {lab_pin.sym} 1200 670 0 0 {name=l58 sig_type=std_logic lab=sa1}
T {55 fF: the switches see the drain swing, not its DC} 1260 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 800 0 0 {name=CXA2 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 770 0 0 {name=l59 sig_type=std_logic lab=xa2}
C {lab_pin.sym} 1200 830 0 0 {name=l60 sig_type=std_logic lab=sa2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 960 0 0 {name=MA3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 930 0 1 {name=l61 sig_type=std_logic lab=sa1}
C {lab_pin.sym} 1180 960 0 0 {name=l62 sig_type=std_logic lab=qan}
C {lab_pin.sym} 1220 990 0 1 {name=l63 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1220 960 0 1 {name=l64 sig_type=std_logic lab=vcm}
T {switch, no DC: its threshold mismatch only moves the window edges} 1260 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1120 0 0 {name=MA4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1090 0 1 {name=l65 sig_type=std_logic lab=sa1}
C {lab_pin.sym} 1180 1120 0 0 {name=l66 sig_type=std_logic lab=qap}
C {lab_pin.sym} 1220 1150 0 1 {name=l67 sig_type=std_logic lab=ln}
C {lab_pin.sym} 1220 1120 0 1 {name=l68 sig_type=std_logic lab=vcm}
T {2/0.13: threshold sigma sets the offset, 1/0.13 gave 2.95 mV at 3 sigma, 2/0.13 1.8 mV} 1260 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1280 0 0 {name=MA5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1250 0 1 {name=l69 sig_type=std_logic lab=sa2}
C {lab_pin.sym} 1180 1280 0 0 {name=l70 sig_type=std_logic lab=qap}
C {lab_pin.sym} 1220 1310 0 1 {name=l71 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1220 1280 0 1 {name=l72 sig_type=std_logic lab=vcm}
T {bulk at vcm: no body effect} 1260 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1440 0 0 {name=MA6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1410 0 1 {name=l73 sig_type=std_logic lab=sa2}
C {lab_pin.sym} 1180 1440 0 0 {name=l74 sig_type=std_logic lab=qan}
C {lab_pin.sym} 1220 1470 0 1 {name=l75 sig_type=std_logic lab=ln}
C {lab_pin.sym} 1220 1440 0 1 {name=l76 sig_type=std_logic lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 1200 1600 0 0 {name=CGAP model=cap_cmim w=3.21e-6 l=3.21e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1570 0 0 {name=l77 sig_type=std_logic lab=RP}
C {lab_pin.sym} 1200 1630 0 0 {name=l78 sig_type=std_logic lab=gap}
T {16 fF: 0.2 V on the gm gate} 1260 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1760 0 0 {name=CGAN model=cap_cmim w=3.21e-6 l=3.21e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1730 0 0 {name=l79 sig_type=std_logic lab=RN}
C {lab_pin.sym} 1200 1790 0 0 {name=l80 sig_type=std_logic lab=gan}
C {sg13g2_pr/cap_cmim.sym} 1200 1920 0 0 {name=CQAP model=cap_cmim w=8.5e-6 l=8.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1890 0 0 {name=l81 sig_type=std_logic lab=DP}
C {lab_pin.sym} 1200 1950 0 0 {name=l82 sig_type=std_logic lab=qap}
T {110 fF: 0.26 V of the tank's 0.275 V on the larger switch gates; tank load as before the change} 1260 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 2080 0 0 {name=CQAN model=cap_cmim w=8.5e-6 l=8.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 2050 0 0 {name=l83 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1200 2110 0 0 {name=l84 sig_type=std_logic lab=qan}
C {sg13g2_pr/rhigh.sym} 1200 2240 0 0 {name=RGAP w=0.5e-6 l=16.8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2210 0 0 {name=l85 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1200 2270 0 0 {name=l86 sig_type=std_logic lab=gap}
T {50 k gate feeds} 1260 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 2400 0 0 {name=RGAN w=0.5e-6 l=16.8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2370 0 0 {name=l87 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1200 2430 0 0 {name=l88 sig_type=std_logic lab=gan}
C {sg13g2_pr/rhigh.sym} 1200 2560 0 0 {name=RQAP w=0.5e-6 l=16.8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2530 0 0 {name=l89 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1200 2590 0 0 {name=l90 sig_type=std_logic lab=qap}
T {switches at rest one follower Vgs below vcm, about |Vtp|} 1260 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 2720 0 0 {name=RQAN w=0.5e-6 l=16.8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2690 0 0 {name=l91 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1200 2750 0 0 {name=l92 sig_type=std_logic lab=qan}
T {core B: detector buffered, reference switches} 1800 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MB1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l93 sig_type=std_logic lab=xb1}
C {lab_pin.sym} 1780 0 0 0 {name=l94 sig_type=std_logic lab=gbp}
C {lab_pin.sym} 1820 30 0 1 {name=l95 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1820 0 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {as core A, ports swapped: equal loads on both tanks} 1860 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 160 0 0 {name=MB2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 130 0 1 {name=l97 sig_type=std_logic lab=xb2}
C {lab_pin.sym} 1780 160 0 0 {name=l98 sig_type=std_logic lab=gbn}
C {lab_pin.sym} 1820 190 0 1 {name=l99 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1820 160 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1800 320 0 0 {name=RDB1 w=1e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 290 0 0 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1800 350 0 0 {name=l102 sig_type=std_logic lab=xb1}
C {sg13g2_pr/rppd.sym} 1800 480 0 0 {name=RDB2 w=1e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 450 0 0 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1800 510 0 0 {name=l104 sig_type=std_logic lab=xb2}
C {sg13g2_pr/cap_cmim.sym} 1800 640 0 0 {name=CXB1 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 610 0 0 {name=l105 sig_type=std_logic lab=xb1}
C {lab_pin.sym} 1800 670 0 0 {name=l106 sig_type=std_logic lab=sb1}
C {sg13g2_pr/cap_cmim.sym} 1800 800 0 0 {name=CXB2 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 770 0 0 {name=l107 sig_type=std_logic lab=xb2}
C {lab_pin.sym} 1800 830 0 0 {name=l108 sig_type=std_logic lab=sb2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 960 0 0 {name=MB3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 930 0 1 {name=l109 sig_type=std_logic lab=sb1}
C {lab_pin.sym} 1780 960 0 0 {name=l110 sig_type=std_logic lab=qbn}
C {lab_pin.sym} 1820 990 0 1 {name=l111 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1820 960 0 1 {name=l112 sig_type=std_logic lab=vcm}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1120 0 0 {name=MB4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1090 0 1 {name=l113 sig_type=std_logic lab=sb1}
C {lab_pin.sym} 1780 1120 0 0 {name=l114 sig_type=std_logic lab=qbp}
C {lab_pin.sym} 1820 1150 0 1 {name=l115 sig_type=std_logic lab=ln}
C {lab_pin.sym} 1820 1120 0 1 {name=l116 sig_type=std_logic lab=vcm}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1280 0 0 {name=MB5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1250 0 1 {name=l117 sig_type=std_logic lab=sb2}
C {lab_pin.sym} 1780 1280 0 0 {name=l118 sig_type=std_logic lab=qbp}
C {lab_pin.sym} 1820 1310 0 1 {name=l119 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1820 1280 0 1 {name=l120 sig_type=std_logic lab=vcm}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1440 0 0 {name=MB6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1410 0 1 {name=l121 sig_type=std_logic lab=sb2}
C {lab_pin.sym} 1780 1440 0 0 {name=l122 sig_type=std_logic lab=qbn}
C {lab_pin.sym} 1820 1470 0 1 {name=l123 sig_type=std_logic lab=ln}
C {lab_pin.sym} 1820 1440 0 1 {name=l124 sig_type=std_logic lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 1800 1600 0 0 {name=CGBP model=cap_cmim w=3.21e-6 l=3.21e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1570 0 0 {name=l125 sig_type=std_logic lab=DP}
C {lab_pin.sym} 1800 1630 0 0 {name=l126 sig_type=std_logic lab=gbp}
C {sg13g2_pr/cap_cmim.sym} 1800 1760 0 0 {name=CGBN model=cap_cmim w=3.21e-6 l=3.21e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1730 0 0 {name=l127 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1800 1790 0 0 {name=l128 sig_type=std_logic lab=gbn}
C {sg13g2_pr/cap_cmim.sym} 1800 1920 0 0 {name=CQBP model=cap_cmim w=8.5e-6 l=8.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1890 0 0 {name=l129 sig_type=std_logic lab=RP}
C {lab_pin.sym} 1800 1950 0 0 {name=l130 sig_type=std_logic lab=qbp}
C {sg13g2_pr/cap_cmim.sym} 1800 2080 0 0 {name=CQBN model=cap_cmim w=8.5e-6 l=8.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 2050 0 0 {name=l131 sig_type=std_logic lab=RN}
C {lab_pin.sym} 1800 2110 0 0 {name=l132 sig_type=std_logic lab=qbn}
C {sg13g2_pr/rhigh.sym} 1800 2240 0 0 {name=RGBP w=0.5e-6 l=16.8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 2210 0 0 {name=l133 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1800 2270 0 0 {name=l134 sig_type=std_logic lab=gbp}
C {sg13g2_pr/rhigh.sym} 1800 2400 0 0 {name=RGBN w=0.5e-6 l=16.8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 2370 0 0 {name=l135 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1800 2430 0 0 {name=l136 sig_type=std_logic lab=gbn}
C {sg13g2_pr/rhigh.sym} 1800 2560 0 0 {name=RQBP w=0.5e-6 l=16.8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 2530 0 0 {name=l137 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1800 2590 0 0 {name=l138 sig_type=std_logic lab=qbp}
C {sg13g2_pr/rhigh.sym} 1800 2720 0 0 {name=RQBN w=0.5e-6 l=16.8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 2690 0 0 {name=l139 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1800 2750 0 0 {name=l140 sig_type=std_logic lab=qbn}
T {output common mode and filter} 2400 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 2400 0 0 0 {name=RLP w=0.5e-6 l=37e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l141 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2400 30 0 0 {name=l142 sig_type=std_logic lab=lp}
T {100 k: sets the DC only, carries no current, so its mismatch makes no offset} 2460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2400 160 0 0 {name=RLN w=0.5e-6 l=37e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 130 0 0 {name=l143 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2400 190 0 0 {name=l144 sig_type=std_logic lab=ln}
C {sg13g2_pr/cap_cmim.sym} 2400 320 0 0 {name=C1 model=cap_cmim w=8.3e-6 l=8.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 290 0 0 {name=l145 sig_type=std_logic lab=lp}
C {lab_pin.sym} 2400 350 0 0 {name=l146 sig_type=std_logic lab=ln}
T {first pole with the mixers' switched source resistance} 2460 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 480 0 0 {name=C1P model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 450 0 0 {name=l147 sig_type=std_logic lab=lp}
C {lab_pin.sym} 2400 510 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {16 GHz ripple} 2460 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 640 0 0 {name=C1N model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 610 0 0 {name=l149 sig_type=std_logic lab=ln}
C {lab_pin.sym} 2400 670 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 2400 800 0 0 {name=R2P w=1e-6 l=3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 770 0 0 {name=l151 sig_type=std_logic lab=lp}
C {lab_pin.sym} 2400 830 0 0 {name=l152 sig_type=std_logic lab=OUTP}
T {0.8 k with the preamp gates: tau 2.8 ns at tt, 3.1 ns at cold} 2460 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 960 0 0 {name=R2N w=1e-6 l=3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 930 0 0 {name=l153 sig_type=std_logic lab=ln}
C {lab_pin.sym} 2400 990 0 0 {name=l154 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/cap_cpara.sym} 2400 1120 0 0 {name=CWP model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2400 1090 0 0 {name=l155 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2400 1150 0 0 {name=l156 sig_type=std_logic lab=VSS}
T {wires to the preamp and followers} 2460 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 1280 0 0 {name=CWN model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2400 1250 0 0 {name=l157 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2400 1310 0 0 {name=l158 sig_type=std_logic lab=VSS}
