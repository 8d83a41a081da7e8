* The cells of bench trim
* ilo_pair, extracted by the project
* ilo_pair
.subckt ilo_pair VDD VSS
.ends ilo_pair
* inj_net
.subckt inj_net A B
.ends inj_net
