* Injection-locked oscillator pair

* Both cores and both banks: the part that will be drawn.
* Injection gates and their bias are ports; inj_net sits outside.
.subckt ilo_pair VDD VSS TDP TDN TRP TRN ACQ B0 B1 B2 B3 B4 B5 HALF IBD IBR
+ GDSP GDSN GDAP GDAN VBD GRSP GRSN GRAP GRAN VBR

* Detector, dummy bank held at code 32 with its half cell on
XOD TDP TDN ACQ GDSP GDSN GDAP GDAN VBD IBD VDD VSS osc_core
XBD TDP TDN VSS VSS VSS VSS VSS VDD VDD VDD VSS cap_bank

* Reference, trim bank
XOR TRP TRN ACQ GRSP GRSN GRAP GRAN VBR IBR VDD VSS osc_core
XBR TRP TRN B0 B1 B2 B3 B4 B5 HALF VDD VSS cap_bank

.ends ilo_pair
