* Injection-locked oscillator pair

* Both cores and both banks: the drawn core (layout/ilo_pair.py), the schematic LVS matches it with.
* Injection gates and their bias are ports; inj_net sits outside.
.subckt ilo_pair VDD VSS TDP TDN TRP TRN ACQ B0 B1 B2 B3 B4 B5 HALF QUARTER IBD IBR
+ GDSP GDSN GDAP GDAN VBD GRSP GRSN GRAP GRAN VBR

* Detector, dummy bank held at code 32 with its half and quarter cells on: 32.75 LSB,
* the trim bank's reset state. The search rounds at half-LSB steps (largest code + half
* below the null, then the quarter cell on), so matched tanks end at 32 + 0.5 + 0.25,
* the dummy's own setting: zero error, 0.25 LSB from either decision
XOD TDP TDN ACQ GDSP GDSN GDAP GDAN VBD IBD VDD VSS osc_core
XBD TDP TDN VSS VSS VSS VSS VSS VDD VDD VDD VDD VSS cap_bank

* Reference, trim bank
XOR TRP TRN ACQ GRSP GRSN GRAP GRAN VBR IBR VDD VSS osc_core
XBR TRP TRN B0 B1 B2 B3 B4 B5 HALF QUARTER VDD VSS cap_bank

.ends ilo_pair
