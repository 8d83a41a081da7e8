v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p0 lab=PADP}
C {iopin.sym} -200 -370 0 0 {name=p1 lab=PADN}
C {opin.sym} -200 -340 0 0 {name=p2 lab=GSP}
C {opin.sym} -200 -310 0 0 {name=p3 lab=GSN}
C {opin.sym} -200 -280 0 0 {name=p4 lab=GAP}
C {opin.sym} -200 -250 0 0 {name=p5 lab=GAN}
C {ipin.sym} -200 -220 0 0 {name=p6 lab=VB}
C {iopin.sym} -200 -190 0 0 {name=p7 lab=VSS}
T {Injection input network} 0 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RTP w=10u l=1.655u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=PADP}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=VSS}
T {50 ohm termination to VSS, DC apart from the gates} 45 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RTN w=10u l=1.655u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l3 sig_type=std_logic lab=PADN}
C {lab_pin.sym} 0 230 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CSP model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l5 sig_type=std_logic lab=PADP}
C {lab_pin.sym} 300 30 0 0 {name=l6 sig_type=std_logic lab=GSP}
T {sense coupling 8u um, over 10x the gate} 345 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 200 0 0 {name=CSN model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 300 170 0 0 {name=l7 sig_type=std_logic lab=PADN}
C {lab_pin.sym} 300 230 0 0 {name=l8 sig_type=std_logic lab=GSN}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CAP model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l9 sig_type=std_logic lab=PADP}
C {lab_pin.sym} 600 30 0 0 {name=l10 sig_type=std_logic lab=GAP}
T {acquisition coupling 14u um, over 10x the gate} 645 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 200 0 0 {name=CAN model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=l11 sig_type=std_logic lab=PADN}
C {lab_pin.sym} 600 230 0 0 {name=l12 sig_type=std_logic lab=GAN}
C {sg13g2_pr/rhigh.sym} 900 100 0 0 {name=RBSP w=0.5u l=7u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 70 0 0 {name=l13 sig_type=std_logic lab=VB}
C {lab_pin.sym} 900 130 0 0 {name=l14 sig_type=std_logic lab=GSP}
T {gate bias, over 10 kohm at every corner} 945 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1050 100 0 0 {name=RBSN w=0.5u l=7u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1050 70 0 0 {name=l15 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1050 130 0 0 {name=l16 sig_type=std_logic lab=GSN}
C {sg13g2_pr/rhigh.sym} 1200 100 0 0 {name=RBAP w=0.5u l=7u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 70 0 0 {name=l17 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1200 130 0 0 {name=l18 sig_type=std_logic lab=GAP}
C {sg13g2_pr/rhigh.sym} 1350 100 0 0 {name=RBAN w=0.5u l=7u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1350 70 0 0 {name=l19 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1350 130 0 0 {name=l20 sig_type=std_logic lab=GAN}
