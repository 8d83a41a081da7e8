# The tone away from the detector

Written by `make tone-cases` (scripts/record_doc.py) from `signoff sim records/tone_cases.toml search --samples 0 -j 8 --out build/records/tone-cases`, at commit f5de3a7, on 2026-12-23. signoff sim exited 0: every row that gates was met. A stretch row is printed and gates nothing. The table is signoff's own (spec/table.md of the run), copied.

The search bench with its locked rows (the residual at tt with 0 fF is the run with the tone at the detector's own frequency), with the tone 10 MHz above and below the detector's free-running frequency at tt, and at fast with the tone held at the typical detector frequency (tone_typical in records/tone_cases.toml). lock_det_ppm and lock_ref_ppm are each oscillator's mean frequency against the tone over the last 5 ns of the zero window: a few ppm is locked, hundreds or more is beating.

## signoff's table

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| detector-to-reference phase after the whole search, 0 and 5 fF sensing baseline | at least -10, at most 10 | 2.061 | deg | tt csb=5e-15 | -0.235 | 2.061 | met on the schematic |
| whole circuit: sensitivity over a +-500 aF step after its own search | at least 0.02 | 0.03379 | deg/aF | tt csb=5e-15 | 0.03379 | 0.03379 | met on the schematic |
| whole circuit: filtered phase voltage off chip per attofarad (reported) | no limit | 130.44 | uV/aF | tt csb=5e-15 | 130.44 | 130.44 | measured on the schematic (stretch) |
| supply current, the larger of search and sensing averages | at most 8 | 3.892 | mA | tt csb=5e-15 | 3.892 | 3.892 | met on the schematic |
| detector-to-reference phase after the whole search at the typical corner, 0 and 5 fF sensing baseline | at least -10, at most 10 | 2.061 | deg | tt csb=5e-15 | -0.145 | 2.061 | met on the schematic |
| tt: detector free-running frequency in the search's prefix, the typical tone, 0 fF | no limit | 8136.6 | MHz | tt csb=0.0 | 8136.6 | 8136.6 | measured on the schematic (stretch) |
| tt, tone 10 MHz above and below the detector: residual after the whole search, 0 fF | at least -10, at most 10 | -0.192 | deg | tt csb=0.0 tone_off=-10000000.0 | -0.192 | -0.13 | met on the schematic (stretch) |
| tt, tone 10 MHz above and below the detector: code the search settles to, 0 fF | no limit | 32 |  | tt csb=0.0 tone_off=10000000.0 | 32 | 32 | measured on the schematic (stretch) |
| tt, tone 10 MHz above and below the detector: detector against the tone in the zero window (a few ppm is locked) | no limit | -6 | ppm | tt csb=0.0 tone_off=10000000.0 | -8.1 | -6 | measured on the schematic (stretch) |
| tt, tone 10 MHz above and below the detector: reference against the tone in the zero window | no limit | -9.5 | ppm | tt csb=0.0 tone_off=10000000.0 | -9.5 | -3.9 | measured on the schematic (stretch) |
| fast, tone at the typical detector frequency: residual after the whole search, 0 fF | at least -10, at most 10 | -9.058 | deg | fast csb=0.0 tone=8.1365903e9 | -9.058 | -9.058 | met on the schematic (stretch) |
| fast, tone at the typical detector frequency: code the search settles to, 0 fF | no limit | 59 |  | fast csb=0.0 tone=8.1365903e9 | 59 | 59 | measured on the schematic (stretch) |
| fast, tone at the typical detector frequency: detector against the tone in the zero window | no limit | 32546 | ppm | fast csb=0.0 tone=8.1365903e9 | 32546 | 32546 | measured on the schematic (stretch) |
| fast, tone at the typical detector frequency: reference against the tone in the zero window | no limit | 12570 | ppm | fast csb=0.0 tone=8.1365903e9 | 12570 | 12570 | measured on the schematic (stretch) |

## Each value

Every value that signoff read for a row, as it wrote them (spec/values.csv of the run).

| row | where | value | unit |
|---|---|---|---|
| residual | tt csb=0.0 | -0.145 | deg |
| residual | tt csb=5e-15 | 2.061 | deg |
| residual | slow csb=0.0 | -0.128 | deg |
| residual | slow csb=5e-15 | 0.567 | deg |
| residual | cold csb=0.0 | -0.075 | deg |
| residual | cold csb=5e-15 | 0.263 | deg |
| residual | fast csb=0.0 | -0.235 | deg |
| residual | fast csb=5e-15 | 1.718 | deg |
| main_sensitivity | tt csb=5e-15 | 0.03379 | deg/aF |
| main_output | tt csb=5e-15 | 130.438 | uV/aF |
| supply_current | tt csb=5e-15 | 3.892 | mA |
| residual_tt | tt csb=0.0 | -0.145 | deg |
| residual_tt | tt csb=5e-15 | 2.061 | deg |
| tone_typical_tt | tt csb=0.0 | 8136.5903 | MHz |
| tone_off_residual | tt csb=0.0 tone_off=10000000.0 | -0.13 | deg |
| tone_off_residual | tt csb=0.0 tone_off=-10000000.0 | -0.192 | deg |
| tone_off_code | tt csb=0.0 tone_off=10000000.0 | 32.0 |  |
| tone_off_code | tt csb=0.0 tone_off=-10000000.0 | 32.0 |  |
| tone_off_lock_det | tt csb=0.0 tone_off=10000000.0 | -6.0 | ppm |
| tone_off_lock_det | tt csb=0.0 tone_off=-10000000.0 | -8.1 | ppm |
| tone_off_lock_ref | tt csb=0.0 tone_off=10000000.0 | -9.5 | ppm |
| tone_off_lock_ref | tt csb=0.0 tone_off=-10000000.0 | -3.9 | ppm |
| fast_typical_tone_residual | fast csb=0.0 tone=8.1365903e9 | -9.058 | deg |
| fast_typical_tone_code | fast csb=0.0 tone=8.1365903e9 | 59.0 |  |
| fast_typical_tone_lock_det | fast csb=0.0 tone=8.1365903e9 | 32545.8 | ppm |
| fast_typical_tone_lock_ref | fast csb=0.0 tone=8.1365903e9 | 12569.5 | ppm |
