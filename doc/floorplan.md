# Bank array floorplan and wire loads

Written by scripts/floorplan.py (`make floorplan`); the plan and the coefficients are in its docstring. These are estimates from line lengths, before the array is drawn; the loads go into xschem/cap_bank.sch through scripts/gen_cap_bank.py.

- Unit cell: 6.23 um wide, row pitch 2.81 um (3.91 um for the half cell, 7.15 um for the quarter cell)
- Array: columns R_P, R_N, D_N, D_P; 24.9 x 188.1 um
- Switch-node run to its switch: 3.11 um of Metal2 under a Metal4 VSS shield, plus a via stack (0.05 fF)
- Tank line, each of the four: 188.1 um of TopMetal2 over the array and a 20 um lead: 20.25 fF

| cell | units | strip (um) | plate (fF) | run (fF) | switch node (fF) | per unit (fF) |
|---|---|---|---|---|---|---|
| 5 | 32 | 89.9 | 8.946 | 0.312 | 9.259 | 0.289 |
| 4 | 16 | 45.0 | 4.473 | 0.312 | 4.785 | 0.299 |
| 3 | 8 | 22.5 | 2.237 | 0.312 | 2.549 | 0.319 |
| 2 | 4 | 11.2 | 1.118 | 0.312 | 1.431 | 0.358 |
| 1 | 2 | 5.6 | 0.559 | 0.312 | 0.871 | 0.436 |
| 0 | 1 | 2.8 | 0.280 | 0.312 | 0.592 | 0.592 |
| H | 1 | 3.9 | 0.389 | 0.312 | 0.701 | 0.701 |
| Q | 1 | 7.2 | 0.711 | 0.312 | 1.024 | 1.024 |
