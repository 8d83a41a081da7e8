* Lumped differential inductor

* 1.7 nH between P and N: two halves of 0.567 nH coupled with k = 0.5
* 4.3 ohm in series sets Q = 20 at 8 GHz
* The wire that stays outside the drawn core (ilo_pair), an estimate from the kit's
* TopMetal2 coefficients (3.23 aF/um2, 31.2 aF/um an edge): a two-turn spiral of about
* 1100 um of 8 um TopMetal2 holds about 100 fF to the substrate, 50 fF a half; its voltage
* falls linearly to the centre tap, so a half loads its end as a third of that, 17 fF; the
* leads to the core's pads, 20 um of 4 um TopMetal2, add 1.5 fF. The inductor's winding
* capacitance is not counted. 18 fF a side.
.subckt ind_diff P N CT
L1 P 1 0.5667n
R1 1 CT 2.15
L2 CT 2 0.5667n
R2 2 N 2.15
K1 L1 L2 0.5
CWP P 0 18f
CWN N 0 18f
.ends ind_diff
