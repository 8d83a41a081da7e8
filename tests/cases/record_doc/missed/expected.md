# Corner crossings

Written by `make crossings` (scripts/record_doc.py) from `signoff sim records/crossings.toml bank comp --samples 0 -j 2 --out /tmp/rec/crossings --corner ff_wcs`, at commit abc1234, tree dirty, on DATE. signoff sim exited 1: a row that gates missed; the table shows which. A stretch row is printed and gates nothing. The table is signoff's own (spec/table.md of the run), copied.

A note.

## signoff's table

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest step between adjacent codes of the trim bank | at most 350 | 368.68 | aF | ff_wcs | 368.68 | 368.68 | missed on the schematic |
| smallest input resolved with the right sign within one 5 ns strobe cycle | at most 500 | 100 | uV | ff_wcs | 100 | 100 | met on the schematic |
| crossings: largest step between adjacent codes of the trim bank (trim_step names tt) | at most 350 | 368.68 | aF | ff_wcs | 368.68 | 368.68 | missed on the schematic (stretch) |
| crossings: comparator input offset without mismatch | no limit | 0.0078494 | mV | ff_wcs | 0.0078494 | 0.0078494 | measured on the schematic (stretch) |

## Each value

Every value that signoff read for a row, as it wrote them (spec/values.csv of the run).

| row | where | value | unit |
|---|---|---|---|
| trim_step | ff_wcs | 368.67827401 | aF |
| comp_resolve | ff_wcs | 100.0 | uV |
| trim_step_crossed | ff_wcs | 368.67827401 | aF |
| comp_offset_nominal_crossed | ff_wcs | 0.00784945 | mV |
