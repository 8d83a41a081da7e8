| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest step between adjacent codes of the trim bank | at most 350 | 368.68 | aF | ff_wcs | 368.68 | 368.68 | missed on the schematic |
| smallest input resolved with the right sign within one 5 ns strobe cycle | at most 500 |  | uV |  |  |  | not measured |
| crossings: largest step between adjacent codes of the trim bank (trim_step names tt) | at most 350 | 368.68 | aF | ff_wcs | 368.68 | 368.68 | missed on the schematic (stretch) |
| crossings: comparator input offset without mismatch | no limit | 0.0078494 | mV | ff_wcs | 0.0078494 | 0.0078494 | measured on the schematic (stretch) |
