* A made-up extracted pair for benches/post_trim.py: tank-to-tank capacitors typed by hand
.subckt ilo_pair VDD VSS TDP TDN TRP TRN ACQ
X0 TRP xbr_sp0 cap_cmim l=1.15u w=1.14u
Cw0 TDP TRP 10a
Cw1 TDN TRN 1e-17
Cw2 TDP TRN 2a
Cw3 TRP TDN 0.002f
Cw4 TRP VSS 3f
Cw5 VSS TRP 1f
Cw6 TRP xbr_sp0 0.5f
+
.ends ilo_pair
