* Made-up extracted cell for layout/merge_fingers.py: fingers typed by hand
.subckt pair D G S B
X1 D G S B sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=1u l=0.13u pre_layout=0
X2 S G D B sg13_lv_nmos ad=0.2p pd=2u as=0.1p ps=1u w=1u l=0.13u pre_layout=0
X3 D G S B sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=1u l=0.5u pre_layout=0
X4 D G2 S B sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=1u l=0.13u pre_layout=0
X5 D G S B sg13_lv_pmos ad=0.1p pd=1u as=0.2p ps=2u w=1u l=0.13u pre_layout=0
X6 D S cap_cmim l=1.15u w=1.14u
C1 D S 1.5f
.ends
