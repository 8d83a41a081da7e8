# Spread of the residual under mismatch

Written by `make mismatch-spread` (scripts/record_doc.py) from `signoff sim records/mismatch_spread.toml search -j 5 --out build/records/mismatch-spread`, at commit f174acf, on 2026-12-23. signoff sim exited 0: every row that gates was met. A stretch row is printed and gates nothing. The table is signoff's own (spec/table.md of the run), copied.

The search bench with its locked rows, and 30 mismatch samples at tt and at cold with 0 fF (records/mismatch_spread.toml). The aim is the mean +- 3 sigma of the residual within +-10 deg; a 3 sigma row gives the mean - 3 sigma as least and the mean + 3 sigma as greatest.

## signoff's table

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| detector-to-reference phase after the whole search, 0 and 5 fF sensing baseline | at least -10, at most 10 | -2.465 | deg | fast csb=5e-15 | -2.465 | 2.185 | met on the schematic |
| detector-to-reference phase after the whole search, under mismatch at the code it settles to | at least -10, at most 10 | 2.579 | deg | tt csb=0.0 sample 6 | -2.006 | 2.579 | met on the schematic |
| free-running detector-to-reference offset at mid-code before trim, under mismatch (reported) | no limit | -611.3 | ppm | tt csb=0.0 sample 1 | -611.3 | 403.1 | measured on the schematic (stretch) |
| whole circuit: sensitivity over a +-500 aF step after its own search | at least 0.02 | 0.03362 | deg/aF | tt csb=5e-15 | 0.03362 | 0.03362 | met on the schematic |
| whole circuit: filtered phase voltage off chip per attofarad (reported) | no limit | 129.21 | uV/aF | tt csb=5e-15 | 129.21 | 129.21 | measured on the schematic (stretch) |
| supply current, the larger of search and sensing averages | at most 8 | 3.887 | mA | tt csb=5e-15 | 3.887 | 3.887 | met on the schematic |
| detector-to-reference phase after the whole search at the typical corner, 0 and 5 fF sensing baseline | at least -10, at most 10 | -1.064 | deg | tt csb=5e-15 | -1.064 | -0.016 | met on the schematic |
| tt: residual after the whole search, mean over mismatch samples, 0 fF | at least -10, at most 10 | -0.090167 | deg | tt csb=0.0, mean of 30 samples | -0.090167 | -0.090167 | met on the schematic (stretch) |
| tt: residual after the whole search, mean - 3 sigma and mean + 3 sigma over mismatch samples, 0 fF | at least -10, at most 10 | -5.4267 | deg | tt csb=0.0, 3sigma of 30 samples | -5.4267 | 5.2464 | met on the schematic (stretch) |
| tt: residual after the whole search, each mismatch sample, 0 fF | at least -10, at most 10 | -3.403 | deg | tt csb=0.0 sample 19 | -3.403 | 2.626 | met on the schematic (stretch) |
| cold: residual after the whole search, mean over mismatch samples, 0 fF | at least -10, at most 10 | 0.18693 | deg | cold csb=0.0, mean of 30 samples | 0.18693 | 0.18693 | met on the schematic (stretch) |
| cold: residual after the whole search, mean - 3 sigma and mean + 3 sigma over mismatch samples, 0 fF | at least -10, at most 10 | 4.9664 | deg | cold csb=0.0, 3sigma of 30 samples | -4.5925 | 4.9664 | met on the schematic (stretch) |
| cold: residual after the whole search, each mismatch sample, 0 fF | at least -10, at most 10 | -4.45 | deg | cold csb=0.0 sample 13 | -4.45 | 3.532 | met on the schematic (stretch) |

## Each value

Every value that signoff read for a row, as it wrote them (spec/values.csv of the run).

| row | where | value | unit |
|---|---|---|---|
| residual | tt csb=0.0 | -0.016 | deg |
| residual | tt csb=5e-15 | -1.064 | deg |
| residual | slow csb=0.0 | 0.013 | deg |
| residual | slow csb=5e-15 | 2.185 | deg |
| residual | cold csb=0.0 | -0.057 | deg |
| residual | cold csb=5e-15 | -1.859 | deg |
| residual | fast csb=0.0 | -0.023 | deg |
| residual | fast csb=5e-15 | -2.465 | deg |
| residual_mismatch | tt csb=0.0 sample 1 | -2.006 | deg |
| residual_mismatch | tt csb=0.0 sample 2 | -0.34 | deg |
| residual_mismatch | tt csb=0.0 sample 3 | 1.371 | deg |
| residual_mismatch | tt csb=0.0 sample 4 | 2.252 | deg |
| residual_mismatch | tt csb=0.0 sample 5 | 1.011 | deg |
| residual_mismatch | tt csb=0.0 sample 6 | 2.579 | deg |
| residual_mismatch | tt csb=0.0 sample 7 | 2.038 | deg |
| residual_mismatch | tt csb=0.0 sample 8 | -0.786 | deg |
| offset_before_trim | tt csb=0.0 sample 1 | -611.3 | ppm |
| offset_before_trim | tt csb=0.0 sample 2 | 79.2 | ppm |
| offset_before_trim | tt csb=0.0 sample 3 | 403.1 | ppm |
| offset_before_trim | tt csb=0.0 sample 4 | -224.8 | ppm |
| offset_before_trim | tt csb=0.0 sample 5 | 32.2 | ppm |
| offset_before_trim | tt csb=0.0 sample 6 | 373.1 | ppm |
| offset_before_trim | tt csb=0.0 sample 7 | 78.5 | ppm |
| offset_before_trim | tt csb=0.0 sample 8 | -180.7 | ppm |
| main_sensitivity | tt csb=5e-15 | 0.03362 | deg/aF |
| main_output | tt csb=5e-15 | 129.207 | uV/aF |
| supply_current | tt csb=5e-15 | 3.887 | mA |
| residual_tt | tt csb=0.0 | -0.016 | deg |
| residual_tt | tt csb=5e-15 | -1.064 | deg |
| residual_mean_tt | tt csb=0.0, mean of 30 samples | -0.0901666666666667 | deg |
| residual_3sigma_tt | tt csb=0.0, 3sigma of 30 samples | -5.426710031636813 | deg |
| residual_3sigma_tt | tt csb=0.0, 3sigma of 30 samples | 5.24637669830348 | deg |
| residual_samples_tt | tt csb=0.0 sample 1 | -2.006 | deg |
| residual_samples_tt | tt csb=0.0 sample 2 | -0.34 | deg |
| residual_samples_tt | tt csb=0.0 sample 3 | 1.371 | deg |
| residual_samples_tt | tt csb=0.0 sample 4 | 2.252 | deg |
| residual_samples_tt | tt csb=0.0 sample 5 | 1.011 | deg |
| residual_samples_tt | tt csb=0.0 sample 6 | 2.579 | deg |
| residual_samples_tt | tt csb=0.0 sample 7 | 2.038 | deg |
| residual_samples_tt | tt csb=0.0 sample 8 | -0.786 | deg |
| residual_samples_tt | tt csb=0.0 sample 9 | -2.595 | deg |
| residual_samples_tt | tt csb=0.0 sample 10 | 1.115 | deg |
| residual_samples_tt | tt csb=0.0 sample 11 | 0.141 | deg |
| residual_samples_tt | tt csb=0.0 sample 12 | -2.192 | deg |
| residual_samples_tt | tt csb=0.0 sample 13 | -1.279 | deg |
| residual_samples_tt | tt csb=0.0 sample 14 | 2.626 | deg |
| residual_samples_tt | tt csb=0.0 sample 15 | -1.501 | deg |
| residual_samples_tt | tt csb=0.0 sample 16 | 1.228 | deg |
| residual_samples_tt | tt csb=0.0 sample 17 | 0.971 | deg |
| residual_samples_tt | tt csb=0.0 sample 18 | 1.25 | deg |
| residual_samples_tt | tt csb=0.0 sample 19 | -3.403 | deg |
| residual_samples_tt | tt csb=0.0 sample 20 | 1.146 | deg |
| residual_samples_tt | tt csb=0.0 sample 21 | -2.975 | deg |
| residual_samples_tt | tt csb=0.0 sample 22 | 1.511 | deg |
| residual_samples_tt | tt csb=0.0 sample 23 | -1.429 | deg |
| residual_samples_tt | tt csb=0.0 sample 24 | -2.223 | deg |
| residual_samples_tt | tt csb=0.0 sample 25 | -0.304 | deg |
| residual_samples_tt | tt csb=0.0 sample 26 | -1.597 | deg |
| residual_samples_tt | tt csb=0.0 sample 27 | -1.82 | deg |
| residual_samples_tt | tt csb=0.0 sample 28 | -0.024 | deg |
| residual_samples_tt | tt csb=0.0 sample 29 | 1.859 | deg |
| residual_samples_tt | tt csb=0.0 sample 30 | 0.671 | deg |
| residual_mean_cold | cold csb=0.0, mean of 30 samples | 0.1869333333333333 | deg |
| residual_3sigma_cold | cold csb=0.0, 3sigma of 30 samples | -4.592496898182871 | deg |
| residual_3sigma_cold | cold csb=0.0, 3sigma of 30 samples | 4.966363564849537 | deg |
| residual_samples_cold | cold csb=0.0 sample 1 | 0.065 | deg |
| residual_samples_cold | cold csb=0.0 sample 2 | 0.512 | deg |
| residual_samples_cold | cold csb=0.0 sample 3 | 1.507 | deg |
| residual_samples_cold | cold csb=0.0 sample 4 | 0.574 | deg |
| residual_samples_cold | cold csb=0.0 sample 5 | -0.772 | deg |
| residual_samples_cold | cold csb=0.0 sample 6 | 0.979 | deg |
| residual_samples_cold | cold csb=0.0 sample 7 | 3.281 | deg |
| residual_samples_cold | cold csb=0.0 sample 8 | 1.2 | deg |
| residual_samples_cold | cold csb=0.0 sample 9 | 0.631 | deg |
| residual_samples_cold | cold csb=0.0 sample 10 | 0.076 | deg |
| residual_samples_cold | cold csb=0.0 sample 11 | 0.602 | deg |
| residual_samples_cold | cold csb=0.0 sample 12 | 2.714 | deg |
| residual_samples_cold | cold csb=0.0 sample 13 | -4.45 | deg |
| residual_samples_cold | cold csb=0.0 sample 14 | -0.216 | deg |
| residual_samples_cold | cold csb=0.0 sample 15 | -1.111 | deg |
| residual_samples_cold | cold csb=0.0 sample 16 | 1.011 | deg |
| residual_samples_cold | cold csb=0.0 sample 17 | 0.082 | deg |
| residual_samples_cold | cold csb=0.0 sample 18 | -1.389 | deg |
| residual_samples_cold | cold csb=0.0 sample 19 | -1.459 | deg |
| residual_samples_cold | cold csb=0.0 sample 20 | 0.559 | deg |
| residual_samples_cold | cold csb=0.0 sample 21 | -1.051 | deg |
| residual_samples_cold | cold csb=0.0 sample 22 | -0.248 | deg |
| residual_samples_cold | cold csb=0.0 sample 23 | -0.893 | deg |
| residual_samples_cold | cold csb=0.0 sample 24 | 0.73 | deg |
| residual_samples_cold | cold csb=0.0 sample 25 | 0.364 | deg |
| residual_samples_cold | cold csb=0.0 sample 26 | 3.532 | deg |
| residual_samples_cold | cold csb=0.0 sample 27 | -1.779 | deg |
| residual_samples_cold | cold csb=0.0 sample 28 | 1.566 | deg |
| residual_samples_cold | cold csb=0.0 sample 29 | -1.549 | deg |
| residual_samples_cold | cold csb=0.0 sample 30 | 0.54 | deg |
