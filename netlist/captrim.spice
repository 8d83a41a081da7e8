* WAKELOCK-CAPTRIM top

* Analog front end with the trim code as inputs
.subckt captrim_core VDD VSS INJ_P INJ_N INJQ_P INJQ_N CS_P CS_N VPH_P VPH_N
+ B0 B1 B2 B3 B4 B5 HALF QUARTER ACQ STROBE RST_N CMP

* Oscillator pair, drawn core
Xilo VDD VSS CS_P CS_N trp trn ACQ B0 B1 B2 B3 B4 B5 HALF QUARTER iod ior
+ gdsp gdsn gdap gdan vbd grsp grsn grap gran vbr ilo_pair

* Injection inputs: terminations, coupling and gate bias
Xid INJ_P INJ_N gdsp gdsn gdap gdan vbd VSS inj_net
Xir INJQ_P INJQ_N grsp grsn grap gran vbr VSS inj_net

* Tank inductors, outside the core
Xld CS_P CS_N VDD ind_diff
Xlr trp trn VDD ind_diff

* Phase detector and filter
Xpd VDD VSS CS_P CS_N trp trn vpd_p vpd_n ipd gilbert_pd

* Sign of the phase for the search
Xpa VDD VSS vpd_p vpd_n pa_p pa_n ipa preamp
Xsa VDD VSS pa_p pa_n STROBE RST_N CMP strongarm

* Off-chip drivers
Xsfp VDD VSS vpd_p VPH_P isf1 sf_out
Xsfn VDD VSS vpd_n VPH_N isf2 sf_out

* Bias
Xbias VDD VSS iod ior ipd ipa isf1 isf2 beta_ref
.ends captrim_core

* Whole circuit with the trim search
.subckt captrim VDD VSS INJ_P INJ_N INJQ_P INJQ_N CS_P CS_N CLK RST_N VPH_P VPH_N
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 DONE
Xcore VDD VSS INJ_P INJ_N INJQ_P INJQ_N CS_P CS_N VPH_P VPH_N
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 half quarter acq strobe RST_N cmp captrim_core
Xlogic VDD VSS CLK RST_N cmp CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 half quarter acq strobe DONE
+ sar_trim_cosim
.ends captrim
