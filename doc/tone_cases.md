# The tone away from the detector

Written by `make tone-cases` (scripts/record_doc.py) from `signoff sim records/tone_cases.toml search --samples 0 -j 4 --out build/records/tone-cases`, at commit 091557a, on 2026-12-23. signoff sim exited 0: every row that gates was met. A stretch row is printed and gates nothing. The table is signoff's own (spec/table.md of the run), copied.

The search bench with its locked rows (the residual at tt with 0 fF is the run with the tone at the detector's own frequency), with the tone 10 MHz above and below the detector's free-running frequency at tt, and at fast with the tone held at the typical detector frequency (tone_typical in records/tone_cases.toml). lock_det_ppm and lock_ref_ppm are each oscillator's mean frequency against the tone over the last 5 ns of the zero window: a few ppm is locked, hundreds or more is beating.

## signoff's table

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| detector-to-reference phase after the whole search, 0 and 5 fF sensing baseline | at least -10, at most 10 | -2.465 | deg | fast csb=5e-15 | -2.465 | 2.185 | met on the schematic |
| whole circuit: sensitivity over a +-500 aF step after its own search | at least 0.02 | 0.03362 | deg/aF | tt csb=5e-15 | 0.03362 | 0.03362 | met on the schematic |
| whole circuit: filtered phase voltage off chip per attofarad (reported) | no limit | 129.21 | uV/aF | tt csb=5e-15 | 129.21 | 129.21 | measured on the schematic (stretch) |
| supply current, the larger of search and sensing averages | at most 8 | 3.887 | mA | tt csb=5e-15 | 3.887 | 3.887 | met on the schematic |
| detector-to-reference phase after the whole search at the typical corner, 0 and 5 fF sensing baseline | at least -10, at most 10 | -1.064 | deg | tt csb=5e-15 | -1.064 | -0.016 | met on the schematic |
| tt: detector free-running frequency in the search's prefix, the typical tone, 0 fF | no limit | 8133 | MHz | tt csb=0.0 | 8133 | 8133 | measured on the schematic (stretch) |
| tt, tone 10 MHz above and below the detector: residual after the whole search, 0 fF | at least -10, at most 10 | -0.02 | deg | tt csb=0.0 tone_off=10000000.0 | -0.02 | 0.004 | met on the schematic (stretch) |
| tt, tone 10 MHz above and below the detector: code the search settles to, 0 fF | no limit | 32 |  | tt csb=0.0 tone_off=10000000.0 | 32 | 32 | measured on the schematic (stretch) |
| tt, tone 10 MHz above and below the detector: detector against the tone in the zero window (a few ppm is locked) | no limit | -7.6 | ppm | tt csb=0.0 tone_off=10000000.0 | -7.6 | -3.8 | measured on the schematic (stretch) |
| tt, tone 10 MHz above and below the detector: reference against the tone in the zero window | no limit | -13.1 | ppm | tt csb=0.0 tone_off=10000000.0 | -13.1 | -4.8 | measured on the schematic (stretch) |
| fast, tone at the typical detector frequency: residual after the whole search, 0 fF | at least -10, at most 10 | 109.06 | deg | fast csb=0.0 tone=8.155261e9 | 109.06 | 109.06 | missed on the schematic (stretch) |
| fast, tone at the typical detector frequency: code the search settles to, 0 fF | no limit | 5 |  | fast csb=0.0 tone=8.155261e9 | 5 | 5 | measured on the schematic (stretch) |
| fast, tone at the typical detector frequency: detector against the tone in the zero window | no limit | 39896 | ppm | fast csb=0.0 tone=8.155261e9 | 39896 | 39896 | measured on the schematic (stretch) |
| fast, tone at the typical detector frequency: reference against the tone in the zero window | no limit | 60901 | ppm | fast csb=0.0 tone=8.155261e9 | 60901 | 60901 | measured on the schematic (stretch) |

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
| main_sensitivity | tt csb=5e-15 | 0.03362 | deg/aF |
| main_output | tt csb=5e-15 | 129.207 | uV/aF |
| supply_current | tt csb=5e-15 | 3.887 | mA |
| residual_tt | tt csb=0.0 | -0.016 | deg |
| residual_tt | tt csb=5e-15 | -1.064 | deg |
| tone_typical_tt | tt csb=0.0 | 8132.9937 | MHz |
| tone_off_residual | tt csb=0.0 tone_off=10000000.0 | -0.02 | deg |
| tone_off_residual | tt csb=0.0 tone_off=-10000000.0 | 0.004 | deg |
| tone_off_code | tt csb=0.0 tone_off=10000000.0 | 32.0 |  |
| tone_off_code | tt csb=0.0 tone_off=-10000000.0 | 32.0 |  |
| tone_off_lock_det | tt csb=0.0 tone_off=10000000.0 | -7.6 | ppm |
| tone_off_lock_det | tt csb=0.0 tone_off=-10000000.0 | -3.8 | ppm |
| tone_off_lock_ref | tt csb=0.0 tone_off=10000000.0 | -13.1 | ppm |
| tone_off_lock_ref | tt csb=0.0 tone_off=-10000000.0 | -4.8 | ppm |
| fast_typical_tone_residual | fast csb=0.0 tone=8.155261e9 | 109.063 | deg |
| fast_typical_tone_code | fast csb=0.0 tone=8.155261e9 | 5.0 |  |
| fast_typical_tone_lock_det | fast csb=0.0 tone=8.155261e9 | 39895.8 | ppm |
| fast_typical_tone_lock_ref | fast csb=0.0 tone=8.155261e9 | 60900.6 | ppm |
