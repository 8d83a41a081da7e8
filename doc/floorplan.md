# Bank array floorplan and wire loads

Written by scripts/floorplan.py (`make floorplan`); the plan and the coefficients are in its docstring. These are estimates from line lengths, before the array is drawn; the loads go into xschem/cap_bank.sch through scripts/gen_cap_bank.py.

- Unit: 7.09 um wide, row pitch 2.00 um (7.20 um for the half and quarter cells)
- Column order from the foot: dummy, 5a, 4a, 3a, 2a, 1a, H, 0, Q, 1b, 2b, 3b, 4b, 5b, dummy; 12 boundaries, each a 0.5 um grounded Metal5 strip 0.6 um from both plates
- Array: columns R_P, R_N | axis | D_N, D_P with a 14 um device strip in each bank; 59.4 x 175.0 um (active column 168.6 um)
- Switch-node run into the device strip: 6 um of Metal2 plus a via stack (0.05 fF)
- Tank line, each of the four: 16.03 fF to ground (over strips 0.42, beside the VSS line 13.79, lead 1.82); 1.82 fF between a bank's P and N lines
- Between bits: 51.6 aF a boundary (neighbouring runs); the worst code puts 619 aF on off nodes in all (code 20), the same in every unit step to within that

| block | units | plate (um) | plate (fF) | strips (fF) | VSS line (fF) | run (fF) | node load (fF) | tank to node (fF) |
|---|---|---|---|---|---|---|---|---|
| 5a | 16 | 32.6 | 3.444 | 1.213 | 6.447 | 0.522 | 11.626 | 5.682 |
| 4a | 8 | 16.6 | 1.754 | 1.213 | 3.322 | 0.522 | 6.811 | 2.901 |
| 3a | 4 | 8.6 | 0.909 | 1.213 | 1.760 | 0.522 | 4.404 | 1.511 |
| 2a | 2 | 4.6 | 0.486 | 1.213 | 0.978 | 0.522 | 3.199 | 0.816 |
| 1a | 1 | 2.6 | 0.275 | 1.213 | 0.589 | 0.522 | 2.599 | 0.469 |
| H | 1 | 4.1 | 0.434 | 1.213 | 0.706 | 0.522 | 2.875 | 0.469 |
| 0 | 1 | 2.6 | 0.275 | 1.213 | 0.581 | 0.522 | 2.591 | 0.469 |
| Q | 1 | 7.8 | 0.819 | 1.213 | 1.204 | 0.522 | 3.758 | 0.469 |
| 1b | 1 | 2.6 | 0.275 | 1.213 | 0.589 | 0.522 | 2.599 | 0.469 |
| 2b | 2 | 4.6 | 0.486 | 1.213 | 0.978 | 0.522 | 3.199 | 0.816 |
| 3b | 4 | 8.6 | 0.909 | 1.213 | 1.760 | 0.522 | 4.404 | 1.511 |
| 4b | 8 | 16.6 | 1.754 | 1.213 | 3.322 | 0.522 | 6.811 | 2.901 |
| 5b | 16 | 32.6 | 3.444 | 1.213 | 6.447 | 0.522 | 11.626 | 5.682 |
