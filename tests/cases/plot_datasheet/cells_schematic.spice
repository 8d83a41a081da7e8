* The cells of bench trim
* ilo_pair
.subckt ilo_pair VDD VSS
.ends ilo_pair
