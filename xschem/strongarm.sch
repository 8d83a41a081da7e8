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
C {ipin.sym} -300 -240 0 0 {name=p5 lab=STROBE}
C {ipin.sym} -300 -200 0 0 {name=p6 lab=RST_N}
C {opin.sym} -300 -160 0 0 {name=p7 lab=CMP}
T {StrongARM latch with NAND SR latch} -300 -560 0 0 0.5 0.5 {}
T {clock} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 0 0 0 0 {name=x0 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 0 0 0 {name=l1 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 40 0 0 1 {name=l2 sig_type=std_logic lab=clk}
T {kit buffer: evaluate while STROBE is high} 80 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MT l=0.26u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l3 sig_type=std_logic lab=tl}
C {lab_pin.sym} -20 300 0 0 {name=l4 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 330 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l6 sig_type=std_logic lab=VSS}
T {tail: long enough that the input pair integrates at low current density} 45 290 0 0 0.2 0.2 {}
T {latch} 600 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M1 l=1u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l7 sig_type=std_logic lab=dn}
C {lab_pin.sym} 580 0 0 0 {name=l8 sig_type=std_logic lab=INP}
C {lab_pin.sym} 620 30 0 1 {name=l9 sig_type=std_logic lab=tl}
C {lab_pin.sym} 620 0 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {input pair: 32 um2 a side, offset 1 mV sigma, 0.2 mV at the preamp input} 645 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M2 l=1u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l11 sig_type=std_logic lab=dp}
C {lab_pin.sym} 580 300 0 0 {name=l12 sig_type=std_logic lab=INN}
C {lab_pin.sym} 620 330 0 1 {name=l13 sig_type=std_logic lab=tl}
C {lab_pin.sym} 620 300 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M3 l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l15 sig_type=std_logic lab=on}
C {lab_pin.sym} 580 600 0 0 {name=l16 sig_type=std_logic lab=op}
C {lab_pin.sym} 620 630 0 1 {name=l17 sig_type=std_logic lab=dn}
C {lab_pin.sym} 620 600 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {NMOS cross-coupled pair: 4 um2 for matching} 645 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=M4 l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 1 {name=l19 sig_type=std_logic lab=op}
C {lab_pin.sym} 580 900 0 0 {name=l20 sig_type=std_logic lab=on}
C {lab_pin.sym} 620 930 0 1 {name=l21 sig_type=std_logic lab=dp}
C {lab_pin.sym} 620 900 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=M5 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 1200 0 0 {name=l24 sig_type=std_logic lab=op}
C {lab_pin.sym} 620 1230 0 1 {name=l25 sig_type=std_logic lab=on}
C {lab_pin.sym} 620 1200 0 1 {name=l26 sig_type=std_logic lab=VDD}
T {PMOS cross-coupled pair} 645 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1500 0 0 {name=M6 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1470 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 1500 0 0 {name=l28 sig_type=std_logic lab=on}
C {lab_pin.sym} 620 1530 0 1 {name=l29 sig_type=std_logic lab=op}
C {lab_pin.sym} 620 1500 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l32 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1220 30 0 1 {name=l33 sig_type=std_logic lab=on}
C {lab_pin.sym} 1220 0 0 1 {name=l34 sig_type=std_logic lab=VDD}
T {precharge to VDD while clk is low} 1245 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 300 0 0 {name=l36 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1220 330 0 1 {name=l37 sig_type=std_logic lab=op}
C {lab_pin.sym} 1220 300 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 600 0 0 {name=l40 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1220 630 0 1 {name=l41 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1220 600 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 900 0 0 {name=l44 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1220 930 0 1 {name=l45 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1220 900 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 1200 1200 0 0 {name=CWON model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l47 sig_type=std_logic lab=on}
C {lab_pin.sym} 1200 1230 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {latch output wires, estimated} 1245 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1350 1200 0 0 {name=CWOP model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1350 1170 0 0 {name=l49 sig_type=std_logic lab=op}
C {lab_pin.sym} 1350 1230 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {SR latch: CMP = 1 when INP > INN, held through precharge} 1800 -120 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1800 0 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1760 0 0 0 {name=l51 sig_type=std_logic lab=on}
C {lab_pin.sym} 1840 0 0 1 {name=l52 sig_type=std_logic lab=sa}
T {equal loads on both latch outputs} 1880 -10 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1800 200 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1760 200 0 0 {name=l53 sig_type=std_logic lab=op}
C {lab_pin.sym} 1840 200 0 1 {name=l54 sig_type=std_logic lab=sb}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1800 400 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1740 380 0 0 {name=l55 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1740 420 0 0 {name=l56 sig_type=std_logic lab=RST_N}
C {lab_pin.sym} 1860 400 0 1 {name=l57 sig_type=std_logic lab=sn}
T {set, blocked while RST_N is low} 1880 390 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1800 600 0 0 {name=x4 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1740 580 0 0 {name=l58 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1740 620 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1860 600 0 1 {name=l60 sig_type=std_logic lab=rn}
T {reset side, matched to the set side} 1880 590 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1800 800 0 0 {name=x5 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1740 780 0 0 {name=l61 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1740 820 0 0 {name=l62 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1860 800 0 1 {name=l63 sig_type=std_logic lab=CMP}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 1800 1000 0 0 {name=x6 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1740 960 0 0 {name=l64 sig_type=std_logic lab=rn}
C {lab_pin.sym} 1740 1000 0 0 {name=l65 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 1740 1040 0 0 {name=l66 sig_type=std_logic lab=RST_N}
C {lab_pin.sym} 1860 1000 0 1 {name=l67 sig_type=std_logic lab=qn}
T {RST_N low forces qn high and CMP low} 1880 990 0 0 0.2 0.2 {}
