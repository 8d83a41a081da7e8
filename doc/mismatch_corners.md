# Residual under mismatch at every corner

Written by `make mismatch-corners` (scripts/record_doc.py) from `signoff sim records/mismatch_corners.toml search --corner slow,fast -j 4 --out build/records/mismatch-corners`, at commit ea38781, on 2026-12-23. signoff sim exited 0: every row that gates was met. A stretch row is printed and gates nothing. The table is signoff's own (spec/table.md of the run), copied.

The search bench with its locked rows moved to slow and fast, where the 8 mismatch samples of the CI's tt run (residual_mismatch) are drawn again with 0 fF (records/mismatch_corners.toml). The locked residual row gives each corner's run without mismatch. The same 8 samples at cold are the first 8 of the 30 in doc/mismatch_spread.md, and those at tt are the CI's.

## signoff's table

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| detector-to-reference phase after the whole search, 0 and 5 fF sensing baseline | at least -10, at most 10 | -2.465 | deg | fast csb=5e-15 | -2.465 | 2.185 | met on the schematic |
| detector-to-reference phase after the whole search, under mismatch at the code it settles to | at least -10, at most 10 | -2.972 | deg | fast csb=0.0 sample 1 | -2.972 | 1.415 | met on the schematic |
| free-running detector-to-reference offset at mid-code before trim, under mismatch (reported) | no limit | -697.9 | ppm | slow csb=0.0 sample 1 | -697.9 | 975.5 | measured on the schematic (stretch) |
| whole circuit: sensitivity over a +-500 aF step after its own search | at least 0.02 | 0.02633 | deg/aF | slow csb=5e-15 | 0.02633 | 0.03899 | met on the schematic |
| whole circuit: filtered phase voltage off chip per attofarad (reported) | no limit | 70.003 | uV/aF | slow csb=5e-15 | 70.003 | 195.1 | measured on the schematic (stretch) |
| supply current, the larger of search and sensing averages | at most 8 | 4.696 | mA | fast csb=5e-15 | 3.301 | 4.696 | met on the schematic |
| detector-to-reference phase after the whole search at the typical corner, 0 and 5 fF sensing baseline | at least -10, at most 10 | -2.465 | deg | fast csb=5e-15 | -2.465 | 2.185 | met on the schematic |
| detector-to-reference phase after the whole search, under mismatch, 0 fF, at slow and fast | at least -10, at most 10 | -2.972 | deg | fast csb=0.0 sample 1 | -2.972 | 1.415 | met on the schematic (stretch) |

## Each value

Every value that signoff read for a row, as it wrote them (spec/values.csv of the run).

| row | where | value | unit |
|---|---|---|---|
| residual | slow csb=0.0 | 0.013 | deg |
| residual | slow csb=5e-15 | 2.185 | deg |
| residual | fast csb=0.0 | -0.023 | deg |
| residual | fast csb=5e-15 | -2.465 | deg |
| residual_mismatch | slow csb=0.0 sample 1 | -1.58 | deg |
| residual_mismatch | slow csb=0.0 sample 2 | -2.52 | deg |
| residual_mismatch | slow csb=0.0 sample 3 | 0.908 | deg |
| residual_mismatch | slow csb=0.0 sample 4 | 1.386 | deg |
| residual_mismatch | slow csb=0.0 sample 5 | 0.567 | deg |
| residual_mismatch | slow csb=0.0 sample 6 | -0.901 | deg |
| residual_mismatch | slow csb=0.0 sample 7 | 0.478 | deg |
| residual_mismatch | slow csb=0.0 sample 8 | -1.674 | deg |
| residual_mismatch | fast csb=0.0 sample 1 | -2.972 | deg |
| residual_mismatch | fast csb=0.0 sample 2 | -1.422 | deg |
| residual_mismatch | fast csb=0.0 sample 3 | -0.298 | deg |
| residual_mismatch | fast csb=0.0 sample 4 | -0.239 | deg |
| residual_mismatch | fast csb=0.0 sample 5 | -1.354 | deg |
| residual_mismatch | fast csb=0.0 sample 6 | 1.189 | deg |
| residual_mismatch | fast csb=0.0 sample 7 | 1.415 | deg |
| residual_mismatch | fast csb=0.0 sample 8 | -0.374 | deg |
| offset_before_trim | slow csb=0.0 sample 1 | -697.9 | ppm |
| offset_before_trim | slow csb=0.0 sample 2 | 129.4 | ppm |
| offset_before_trim | slow csb=0.0 sample 3 | 367.9 | ppm |
| offset_before_trim | slow csb=0.0 sample 4 | -256.8 | ppm |
| offset_before_trim | slow csb=0.0 sample 5 | 44.5 | ppm |
| offset_before_trim | slow csb=0.0 sample 6 | 254.4 | ppm |
| offset_before_trim | slow csb=0.0 sample 7 | 53.8 | ppm |
| offset_before_trim | slow csb=0.0 sample 8 | -197.5 | ppm |
| offset_before_trim | fast csb=0.0 sample 1 | -605.3 | ppm |
| offset_before_trim | fast csb=0.0 sample 2 | -483.4 | ppm |
| offset_before_trim | fast csb=0.0 sample 3 | 268.0 | ppm |
| offset_before_trim | fast csb=0.0 sample 4 | -124.2 | ppm |
| offset_before_trim | fast csb=0.0 sample 5 | 166.6 | ppm |
| offset_before_trim | fast csb=0.0 sample 6 | 975.5 | ppm |
| offset_before_trim | fast csb=0.0 sample 7 | 349.6 | ppm |
| offset_before_trim | fast csb=0.0 sample 8 | 170.3 | ppm |
| main_sensitivity | slow csb=5e-15 | 0.02633 | deg/aF |
| main_sensitivity | fast csb=5e-15 | 0.03899 | deg/aF |
| main_output | slow csb=5e-15 | 70.003 | uV/aF |
| main_output | fast csb=5e-15 | 195.105 | uV/aF |
| supply_current | slow csb=5e-15 | 3.301 | mA |
| supply_current | fast csb=5e-15 | 4.696 | mA |
| residual_tt | slow csb=0.0 | 0.013 | deg |
| residual_tt | slow csb=5e-15 | 2.185 | deg |
| residual_tt | fast csb=0.0 | -0.023 | deg |
| residual_tt | fast csb=5e-15 | -2.465 | deg |
| residual_mismatch_corners | slow csb=0.0 sample 1 | -1.58 | deg |
| residual_mismatch_corners | slow csb=0.0 sample 2 | -2.52 | deg |
| residual_mismatch_corners | slow csb=0.0 sample 3 | 0.908 | deg |
| residual_mismatch_corners | slow csb=0.0 sample 4 | 1.386 | deg |
| residual_mismatch_corners | slow csb=0.0 sample 5 | 0.567 | deg |
| residual_mismatch_corners | slow csb=0.0 sample 6 | -0.901 | deg |
| residual_mismatch_corners | slow csb=0.0 sample 7 | 0.478 | deg |
| residual_mismatch_corners | slow csb=0.0 sample 8 | -1.674 | deg |
| residual_mismatch_corners | fast csb=0.0 sample 1 | -2.972 | deg |
| residual_mismatch_corners | fast csb=0.0 sample 2 | -1.422 | deg |
| residual_mismatch_corners | fast csb=0.0 sample 3 | -0.298 | deg |
| residual_mismatch_corners | fast csb=0.0 sample 4 | -0.239 | deg |
| residual_mismatch_corners | fast csb=0.0 sample 5 | -1.354 | deg |
| residual_mismatch_corners | fast csb=0.0 sample 6 | 1.189 | deg |
| residual_mismatch_corners | fast csb=0.0 sample 7 | 1.415 | deg |
| residual_mismatch_corners | fast csb=0.0 sample 8 | -0.374 | deg |
