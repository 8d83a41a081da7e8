* noise_estimate post test case: a cut-down ilo_pair and one block outside it
.subckt ilo_pair VDD VSS TDP TDN TRP TRN IBD IBR
X1 TDP TDN xod_tail VSS sg13_lv_nmos w=2u l=0.13u m=5
X2 xod_tail TDP TDN VSS sg13_lv_nmos w=2u l=0.13u m=5
X3 TDN GDSP xod_ss VSS sg13_lv_nmos w=1u l=0.13u m=4
X4 xbd_sn0 xbd_g0 xbd_sp0 VSS sg13_lv_nmos w=2u l=0.13u m=1
X5 VSS IBD xod_tail VSS sg13_lv_nmos w=2u l=0.5u m=25
X6 TRP TRN xor_tail VSS sg13_lv_nmos w=2u l=0.13u m=5
X7 TRN TRP xor_tail VSS sg13_lv_nmos w=2u l=0.13u m=5
X8 TDP xbd_sp0 cap_cmim l=1.15u w=1.34u
Rfloat0 net_1 0 1e15
.ends
.subckt beta_ref VDD VSS IOD IOR
XMO1 IOD vp VDD VDD sg13_lv_pmos w=8u l=0.5u ng=1 m=1
.ends
