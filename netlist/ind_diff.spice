* Lumped differential inductor

* 1.7 nH between P and N: two halves of 0.567 nH coupled with k = 0.5
* 4.3 ohm in series sets Q = 20 at 8 GHz
.subckt ind_diff P N CT
L1 P 1 0.5667n
R1 1 CT 2.15
L2 CT 2 0.5667n
R2 2 N 2.15
K1 L1 L2 0.5
.ends ind_diff
