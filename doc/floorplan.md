# Bank array floorplan and wire loads

Written by layout/floorplan.py (`make floorplan`); the plan and the coefficients are in its docstring. These are estimates from line lengths, before the array is drawn; the loads go into xschem/cap_bank.sch through layout/gen_cap_bank.py. The drawn core's extraction reads each switch node about 40 % above these figures and each tank line's coupling to the plates under it about 40 % below; the trim bench prints both for every bit (node_BIT_ff beside node_BIT_plan_ff), and Cu and Cx are fitted on the extraction (doc/failures.md).

- Unit: 7.19 um wide, row pitch 2.00 um (9.00 um for the half and quarter cells)
- Column order from the foot: dummy, 5a, 4a, 3a, 2a, 1a, H, 0, Q, 1b, 2b, 3b, 4b, 5b, dummy; 12 boundaries, each a 0.5 um grounded Metal5 strip 0.6 um from both plates
- Array: columns R_P, R_N | axis | D_N, D_P with a 14 um device strip in each bank; 59.8 x 178.6 um (active column 172.2 um)
- Switch-node run into the device strip: 6 um of Metal2 plus a via stack (0.05 fF)
- Tank line, each of the four: 16.32 fF to ground (over strips 0.42, beside the VSS line 14.08, lead 1.82); 1.83 fF between a bank's P and N lines
- Between bits: 51.6 aF a boundary (neighbouring runs); the worst code puts 619 aF on off nodes in all (code 20), the same in every unit step to within that

| block | units | plate (um) | plate (fF) | strips (fF) | VSS line (fF) | run (fF) | node load (fF) | tank to node (fF) |
|---|---|---|---|---|---|---|---|---|
| 5a | 16 | 32.6 | 3.467 | 1.230 | 6.311 | 0.522 | 11.530 | 5.524 |
| 4a | 8 | 16.6 | 1.766 | 1.230 | 3.256 | 0.522 | 6.774 | 2.823 |
| 3a | 4 | 8.6 | 0.915 | 1.230 | 1.732 | 0.522 | 4.399 | 1.472 |
| 2a | 2 | 4.6 | 0.489 | 1.230 | 0.969 | 0.522 | 3.211 | 0.796 |
| 1a | 1 | 2.6 | 0.277 | 1.230 | 0.603 | 0.522 | 2.632 | 0.459 |
| H | 1 | 4.8 | 0.516 | 1.230 | 0.807 | 0.522 | 3.075 | 0.459 |
| 0 | 1 | 2.6 | 0.277 | 1.230 | 0.596 | 0.522 | 2.625 | 0.459 |
| Q | 1 | 9.5 | 1.009 | 1.230 | 1.442 | 0.522 | 4.204 | 0.459 |
| 1b | 1 | 2.6 | 0.277 | 1.230 | 0.603 | 0.522 | 2.632 | 0.459 |
| 2b | 2 | 4.6 | 0.489 | 1.230 | 0.969 | 0.522 | 3.211 | 0.796 |
| 3b | 4 | 8.6 | 0.915 | 1.230 | 1.732 | 0.522 | 4.399 | 1.472 |
| 4b | 8 | 16.6 | 1.766 | 1.230 | 3.256 | 0.522 | 6.774 | 2.823 |
| 5b | 16 | 32.6 | 3.467 | 1.230 | 6.311 | 0.522 | 11.530 | 5.524 |
