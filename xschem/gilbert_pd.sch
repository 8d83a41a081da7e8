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
T {Gilbert phase detector} -300 -560 0 0 0.5 0.5 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MPQ l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 480 0 0 {name=l14 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 510 0 1 {name=l15 sig_type=std_logic lab=vq}
C {lab_pin.sym} 20 480 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {20 uA into the gate bias stack; 0.14 V left at 1.08 V, 0 C} 60 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 640 0 0 {name=RQ w=0.5e-6 l=19.19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 610 0 0 {name=l17 sig_type=std_logic lab=vq}
C {lab_pin.sym} 0 670 0 0 {name=l18 sig_type=std_logic lab=vg}
T {quad gates 0.2 V above the gm gates: 0.2 V across the gm devices} 60 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MGR l=0.13u w=0.44u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l19 sig_type=std_logic lab=vg}
C {lab_pin.sym} -20 800 0 0 {name=l20 sig_type=std_logic lab=vg}
C {lab_pin.sym} 20 830 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {gm replica, 45 uA/um as the gm devices at rest} 60 780 0 0 0.2 0.2 {}
T {core A: reference on the gm pair} 600 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MA1 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l23 sig_type=std_logic lab=sa1}
C {lab_pin.sym} 580 0 0 0 {name=l24 sig_type=std_logic lab=gap}
C {lab_pin.sym} 620 30 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {pseudo-differential gm pair: no tail, since a tail costs 0.15 V the quad lacks at 1.08 V} 660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 160 0 0 {name=MA2 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 130 0 1 {name=l27 sig_type=std_logic lab=sa2}
C {lab_pin.sym} 580 160 0 0 {name=l28 sig_type=std_logic lab=gan}
C {lab_pin.sym} 620 190 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 160 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {30 uA each at rest, rising with the swing} 660 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 320 0 0 {name=MA3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 290 0 1 {name=l31 sig_type=std_logic lab=lp}
C {lab_pin.sym} 580 320 0 0 {name=l32 sig_type=std_logic lab=qap}
C {lab_pin.sym} 620 350 0 1 {name=l33 sig_type=std_logic lab=sa1}
C {lab_pin.sym} 620 320 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {switching quad: 4x the minimum area halves its offset; minimum L for speed} 660 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 480 0 0 {name=MA4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 450 0 1 {name=l35 sig_type=std_logic lab=ln}
C {lab_pin.sym} 580 480 0 0 {name=l36 sig_type=std_logic lab=qan}
C {lab_pin.sym} 620 510 0 1 {name=l37 sig_type=std_logic lab=sa1}
C {lab_pin.sym} 620 480 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 640 0 0 {name=MA5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 610 0 1 {name=l39 sig_type=std_logic lab=lp}
C {lab_pin.sym} 580 640 0 0 {name=l40 sig_type=std_logic lab=qan}
C {lab_pin.sym} 620 670 0 1 {name=l41 sig_type=std_logic lab=sa2}
C {lab_pin.sym} 620 640 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MA6 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l43 sig_type=std_logic lab=ln}
C {lab_pin.sym} 580 800 0 0 {name=l44 sig_type=std_logic lab=qap}
C {lab_pin.sym} 620 830 0 1 {name=l45 sig_type=std_logic lab=sa2}
C {lab_pin.sym} 620 800 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {core A inputs} 1200 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CGAP model=cap_cmim w=3.21e-6 l=3.21e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l47 sig_type=std_logic lab=RP}
C {lab_pin.sym} 1200 30 0 0 {name=l48 sig_type=std_logic lab=gap}
T {16 fF: 0.85 of the tank swing on one gate} 1260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 160 0 0 {name=CGAN model=cap_cmim w=3.21e-6 l=3.21e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 130 0 0 {name=l49 sig_type=std_logic lab=RN}
C {lab_pin.sym} 1200 190 0 0 {name=l50 sig_type=std_logic lab=gan}
C {sg13g2_pr/cap_cmim.sym} 1200 320 0 0 {name=CQAP model=cap_cmim w=6.8e-6 l=6.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 290 0 0 {name=l51 sig_type=std_logic lab=DP}
C {lab_pin.sym} 1200 350 0 0 {name=l52 sig_type=std_logic lab=qap}
T {70 fF: 0.85 of the swing on two 3 um gates} 1260 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 480 0 0 {name=CQAN model=cap_cmim w=6.8e-6 l=6.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 450 0 0 {name=l53 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1200 510 0 0 {name=l54 sig_type=std_logic lab=qan}
C {sg13g2_pr/rhigh.sym} 1200 640 0 0 {name=RGAP w=0.5e-6 l=16.8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 610 0 0 {name=l55 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1200 670 0 0 {name=l56 sig_type=std_logic lab=gap}
T {50 k gate feeds, corner 140 MHz} 1260 620 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 800 0 0 {name=RGAN w=0.5e-6 l=16.8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 770 0 0 {name=l57 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1200 830 0 0 {name=l58 sig_type=std_logic lab=gan}
C {sg13g2_pr/rhigh.sym} 1200 960 0 0 {name=RQAP w=0.5e-6 l=16.8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 930 0 0 {name=l59 sig_type=std_logic lab=vq}
C {lab_pin.sym} 1200 990 0 0 {name=l60 sig_type=std_logic lab=qap}
C {sg13g2_pr/rhigh.sym} 1200 1120 0 0 {name=RQAN w=0.5e-6 l=16.8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1090 0 0 {name=l61 sig_type=std_logic lab=vq}
C {lab_pin.sym} 1200 1150 0 0 {name=l62 sig_type=std_logic lab=qan}
T {core B: detector on the gm pair} 1800 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MB1 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l63 sig_type=std_logic lab=sb1}
C {lab_pin.sym} 1780 0 0 0 {name=l64 sig_type=std_logic lab=gbp}
C {lab_pin.sym} 1820 30 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 0 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {pseudo-differential gm pair: no tail, since a tail costs 0.15 V the quad lacks at 1.08 V} 1860 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 160 0 0 {name=MB2 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 130 0 1 {name=l67 sig_type=std_logic lab=sb2}
C {lab_pin.sym} 1780 160 0 0 {name=l68 sig_type=std_logic lab=gbn}
C {lab_pin.sym} 1820 190 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 160 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {30 uA each at rest, rising with the swing} 1860 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 320 0 0 {name=MB3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 290 0 1 {name=l71 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1780 320 0 0 {name=l72 sig_type=std_logic lab=qbp}
C {lab_pin.sym} 1820 350 0 1 {name=l73 sig_type=std_logic lab=sb1}
C {lab_pin.sym} 1820 320 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {switching quad: 4x the minimum area halves its offset; minimum L for speed} 1860 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 480 0 0 {name=MB4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 450 0 1 {name=l75 sig_type=std_logic lab=ln}
C {lab_pin.sym} 1780 480 0 0 {name=l76 sig_type=std_logic lab=qbn}
C {lab_pin.sym} 1820 510 0 1 {name=l77 sig_type=std_logic lab=sb1}
C {lab_pin.sym} 1820 480 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 640 0 0 {name=MB5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 610 0 1 {name=l79 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1780 640 0 0 {name=l80 sig_type=std_logic lab=qbn}
C {lab_pin.sym} 1820 670 0 1 {name=l81 sig_type=std_logic lab=sb2}
C {lab_pin.sym} 1820 640 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=MB6 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 1 {name=l83 sig_type=std_logic lab=ln}
C {lab_pin.sym} 1780 800 0 0 {name=l84 sig_type=std_logic lab=qbp}
C {lab_pin.sym} 1820 830 0 1 {name=l85 sig_type=std_logic lab=sb2}
C {lab_pin.sym} 1820 800 0 1 {name=l86 sig_type=std_logic lab=VSS}
T {core B inputs} 2400 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2400 0 0 0 {name=CGBP model=cap_cmim w=3.21e-6 l=3.21e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 0 {name=l87 sig_type=std_logic lab=DP}
C {lab_pin.sym} 2400 30 0 0 {name=l88 sig_type=std_logic lab=gbp}
T {16 fF: 0.85 of the tank swing on one gate} 2460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 160 0 0 {name=CGBN model=cap_cmim w=3.21e-6 l=3.21e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 130 0 0 {name=l89 sig_type=std_logic lab=DN}
C {lab_pin.sym} 2400 190 0 0 {name=l90 sig_type=std_logic lab=gbn}
C {sg13g2_pr/cap_cmim.sym} 2400 320 0 0 {name=CQBP model=cap_cmim w=6.8e-6 l=6.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 290 0 0 {name=l91 sig_type=std_logic lab=RP}
C {lab_pin.sym} 2400 350 0 0 {name=l92 sig_type=std_logic lab=qbp}
T {70 fF: 0.85 of the swing on two 3 um gates} 2460 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 480 0 0 {name=CQBN model=cap_cmim w=6.8e-6 l=6.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 450 0 0 {name=l93 sig_type=std_logic lab=RN}
C {lab_pin.sym} 2400 510 0 0 {name=l94 sig_type=std_logic lab=qbn}
C {sg13g2_pr/rhigh.sym} 2400 640 0 0 {name=RGBP w=0.5e-6 l=16.8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 610 0 0 {name=l95 sig_type=std_logic lab=vg}
C {lab_pin.sym} 2400 670 0 0 {name=l96 sig_type=std_logic lab=gbp}
T {50 k gate feeds, corner 140 MHz} 2460 620 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2400 800 0 0 {name=RGBN w=0.5e-6 l=16.8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 770 0 0 {name=l97 sig_type=std_logic lab=vg}
C {lab_pin.sym} 2400 830 0 0 {name=l98 sig_type=std_logic lab=gbn}
C {sg13g2_pr/rhigh.sym} 2400 960 0 0 {name=RQBP w=0.5e-6 l=16.8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 930 0 0 {name=l99 sig_type=std_logic lab=vq}
C {lab_pin.sym} 2400 990 0 0 {name=l100 sig_type=std_logic lab=qbp}
C {sg13g2_pr/rhigh.sym} 2400 1120 0 0 {name=RQBN w=0.5e-6 l=16.8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 1090 0 0 {name=l101 sig_type=std_logic lab=vq}
C {lab_pin.sym} 2400 1150 0 0 {name=l102 sig_type=std_logic lab=qbn}
T {shared loads and filter} 3000 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 3000 0 0 0 {name=RLP w=4e-6 l=72.15e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 -30 0 0 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3000 30 0 0 {name=l104 sig_type=std_logic lab=lp}
T {4.7 k, 0.4 V drop; 150 um2 each for 0.2% match} 3060 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 160 0 0 {name=RLN w=4e-6 l=72.15e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 130 0 0 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3000 190 0 0 {name=l106 sig_type=std_logic lab=ln}
C {sg13g2_pr/cap_cmim.sym} 3000 320 0 0 {name=C1 model=cap_cmim w=8.3e-6 l=8.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3000 290 0 0 {name=l107 sig_type=std_logic lab=lp}
C {lab_pin.sym} 3000 350 0 0 {name=l108 sig_type=std_logic lab=ln}
T {first pole, 150 MHz with the loads} 3060 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 480 0 0 {name=C1P model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3000 450 0 0 {name=l109 sig_type=std_logic lab=lp}
C {lab_pin.sym} 3000 510 0 0 {name=l110 sig_type=std_logic lab=VSS}
T {common-mode ripple at 16 GHz} 3060 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 640 0 0 {name=C1N model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3000 610 0 0 {name=l111 sig_type=std_logic lab=ln}
C {lab_pin.sym} 3000 670 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 3000 800 0 0 {name=R2P w=1e-6 l=5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 770 0 0 {name=l113 sig_type=std_logic lab=lp}
C {lab_pin.sym} 3000 830 0 0 {name=l114 sig_type=std_logic lab=OUTP}
T {second pole, 1.3 k with the preamp gates (0.8 pF a side): 150 MHz, settling 5 ns} 3060 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 960 0 0 {name=R2N w=1e-6 l=5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 930 0 0 {name=l115 sig_type=std_logic lab=ln}
C {lab_pin.sym} 3000 990 0 0 {name=l116 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/cap_cpara.sym} 3000 1280 0 0 {name=CWP model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3000 1250 0 0 {name=l119 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 3000 1310 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {wires to the preamp and followers} 3060 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 1440 0 0 {name=CWN model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3000 1410 0 0 {name=l121 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 3000 1470 0 0 {name=l122 sig_type=std_logic lab=VSS}
