* Injection-locked oscillator pair

.subckt ilo_pair VDD VSS TDP TDN TRP TRN INJP INJN INJQP INJQN ACQ B0 B1 B2 B3 B4 B5 HALF IBD IBR

* detector: dummy bank held at code 32 with its half cell on
XOD TDP TDN ACQ GDSP GDSN GDAP GDAN VBD IBD VDD VSS osc_core
XID INJP INJN GDSP GDSN GDAP GDAN VBD VSS inj_net
XBD TDP TDN VSS VSS VSS VSS VSS VDD VDD VDD VSS cap_bank

* reference: trim bank
XOR TRP TRN ACQ GRSP GRSN GRAP GRAN VBR IBR VDD VSS osc_core
XIR INJQP INJQN GRSP GRSN GRAP GRAN VBR VSS inj_net
XBR TRP TRN B0 B1 B2 B3 B4 B5 HALF VDD VSS cap_bank

.ends ilo_pair
