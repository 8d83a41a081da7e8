# Residual under mismatch at every corner

Written by `make mismatch-corners` (scripts/record_doc.py) from `signoff sim records/mismatch_corners.toml search --corner slow,fast -j 8 --out build/records/mismatch-corners`, at commit cd377b9, on 2026-12-23. signoff sim exited 0: every row that gates was met. A stretch row is printed and gates nothing. The table is signoff's own (spec/table.md of the run), copied.

The search bench with its locked rows moved to slow and fast, where the 8 mismatch samples of the CI's tt run (residual_mismatch) are drawn again with 0 fF (records/mismatch_corners.toml). The locked residual row gives each corner's run without mismatch. The same 8 samples at cold are the first 8 of the 30 in doc/mismatch_spread.md, and those at tt are the CI's.

## signoff's table

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| detector-to-reference phase after the whole search, 0 and 5 fF sensing baseline | at least -10, at most 10 | 1.718 | deg | fast csb=5e-15 | -0.235 | 1.718 | met on the schematic |
| detector-to-reference phase after the whole search, under mismatch at the code it settles to | at least -10, at most 10 | -4.026 | deg | slow csb=0.0 sample 6 | -4.026 | 1.786 | met on the schematic |
| free-running detector-to-reference offset at mid-code before trim, under mismatch (reported) | no limit | -733.5 | ppm | slow csb=0.0 sample 1 | -1229.3 | 737.1 | measured on the schematic (stretch) |
| whole circuit: sensitivity over a +-500 aF step after its own search | at least 0.02 | 0.02636 | deg/aF | slow csb=5e-15 | 0.02636 | 0.03942 | met on the schematic |
| whole circuit: filtered phase voltage off chip per attofarad (reported) | no limit | 69.998 | uV/aF | slow csb=5e-15 | 69.998 | 197.41 | measured on the schematic (stretch) |
| supply current, the larger of search and sensing averages | at most 8 | 4.699 | mA | fast csb=5e-15 | 3.304 | 4.699 | met on the schematic |
| detector-to-reference phase after the whole search at the typical corner, 0 and 5 fF sensing baseline | at least -10, at most 10 | 1.718 | deg | fast csb=5e-15 | -0.235 | 1.718 | met on the schematic |
| detector-to-reference phase after the whole search, under mismatch, 0 fF, at slow and fast | at least -10, at most 10 | -4.026 | deg | slow csb=0.0 sample 6 | -4.026 | 1.786 | met on the schematic (stretch) |

## Each value

Every value that signoff read for a row, as it wrote them (spec/values.csv of the run).

| row | where | value | unit |
|---|---|---|---|
| residual | slow csb=0.0 | -0.128 | deg |
| residual | slow csb=5e-15 | 0.567 | deg |
| residual | fast csb=0.0 | -0.235 | deg |
| residual | fast csb=5e-15 | 1.718 | deg |
| residual_mismatch | slow csb=0.0 sample 1 | -2.818 | deg |
| residual_mismatch | slow csb=0.0 sample 2 | 0.762 | deg |
| residual_mismatch | slow csb=0.0 sample 3 | 0.568 | deg |
| residual_mismatch | slow csb=0.0 sample 4 | 0.218 | deg |
| residual_mismatch | slow csb=0.0 sample 5 | -1.779 | deg |
| residual_mismatch | slow csb=0.0 sample 6 | -4.026 | deg |
| residual_mismatch | slow csb=0.0 sample 7 | 0.274 | deg |
| residual_mismatch | slow csb=0.0 sample 8 | -2.449 | deg |
| residual_mismatch | fast csb=0.0 sample 1 | -0.596 | deg |
| residual_mismatch | fast csb=0.0 sample 2 | -1.695 | deg |
| residual_mismatch | fast csb=0.0 sample 3 | 1.592 | deg |
| residual_mismatch | fast csb=0.0 sample 4 | -2.17 | deg |
| residual_mismatch | fast csb=0.0 sample 5 | 1.786 | deg |
| residual_mismatch | fast csb=0.0 sample 6 | -2.322 | deg |
| residual_mismatch | fast csb=0.0 sample 7 | -1.036 | deg |
| residual_mismatch | fast csb=0.0 sample 8 | -2.747 | deg |
| offset_before_trim | slow csb=0.0 sample 1 | -733.5 | ppm |
| offset_before_trim | slow csb=0.0 sample 2 | -250.5 | ppm |
| offset_before_trim | slow csb=0.0 sample 3 | -376.0 | ppm |
| offset_before_trim | slow csb=0.0 sample 4 | -437.0 | ppm |
| offset_before_trim | slow csb=0.0 sample 5 | 315.2 | ppm |
| offset_before_trim | slow csb=0.0 sample 6 | -694.2 | ppm |
| offset_before_trim | slow csb=0.0 sample 7 | -1229.3 | ppm |
| offset_before_trim | slow csb=0.0 sample 8 | 143.4 | ppm |
| offset_before_trim | fast csb=0.0 sample 1 | -33.8 | ppm |
| offset_before_trim | fast csb=0.0 sample 2 | 113.1 | ppm |
| offset_before_trim | fast csb=0.0 sample 3 | -6.9 | ppm |
| offset_before_trim | fast csb=0.0 sample 4 | -381.4 | ppm |
| offset_before_trim | fast csb=0.0 sample 5 | 737.1 | ppm |
| offset_before_trim | fast csb=0.0 sample 6 | -179.9 | ppm |
| offset_before_trim | fast csb=0.0 sample 7 | -1034.6 | ppm |
| offset_before_trim | fast csb=0.0 sample 8 | -216.8 | ppm |
| main_sensitivity | slow csb=5e-15 | 0.02636 | deg/aF |
| main_sensitivity | fast csb=5e-15 | 0.03942 | deg/aF |
| main_output | slow csb=5e-15 | 69.998 | uV/aF |
| main_output | fast csb=5e-15 | 197.41 | uV/aF |
| supply_current | slow csb=5e-15 | 3.304 | mA |
| supply_current | fast csb=5e-15 | 4.699 | mA |
| residual_tt | slow csb=0.0 | -0.128 | deg |
| residual_tt | slow csb=5e-15 | 0.567 | deg |
| residual_tt | fast csb=0.0 | -0.235 | deg |
| residual_tt | fast csb=5e-15 | 1.718 | deg |
| residual_mismatch_corners | slow csb=0.0 sample 1 | -2.818 | deg |
| residual_mismatch_corners | slow csb=0.0 sample 2 | 0.762 | deg |
| residual_mismatch_corners | slow csb=0.0 sample 3 | 0.568 | deg |
| residual_mismatch_corners | slow csb=0.0 sample 4 | 0.218 | deg |
| residual_mismatch_corners | slow csb=0.0 sample 5 | -1.779 | deg |
| residual_mismatch_corners | slow csb=0.0 sample 6 | -4.026 | deg |
| residual_mismatch_corners | slow csb=0.0 sample 7 | 0.274 | deg |
| residual_mismatch_corners | slow csb=0.0 sample 8 | -2.449 | deg |
| residual_mismatch_corners | fast csb=0.0 sample 1 | -0.596 | deg |
| residual_mismatch_corners | fast csb=0.0 sample 2 | -1.695 | deg |
| residual_mismatch_corners | fast csb=0.0 sample 3 | 1.592 | deg |
| residual_mismatch_corners | fast csb=0.0 sample 4 | -2.17 | deg |
| residual_mismatch_corners | fast csb=0.0 sample 5 | 1.786 | deg |
| residual_mismatch_corners | fast csb=0.0 sample 6 | -2.322 | deg |
| residual_mismatch_corners | fast csb=0.0 sample 7 | -1.036 | deg |
| residual_mismatch_corners | fast csb=0.0 sample 8 | -2.747 | deg |
