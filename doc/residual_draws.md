# Residual over mismatch draws on the model

Written by `make residual-draws` (scripts/record_doc.py) from `signoff sim records/residual_draws.toml residual_draws --samples 0 -j 2 --out build/records/residual-draws`, at commit 34c38b7, on 2026-12-23. signoff sim exited 0: every row that gates was met. A stretch row is printed and gates nothing. The table is signoff's own (spec/table.md of the run), copied.

The Adler pair model with the parameters of the model bench's block runs at tt and cold (records/residual_draws.toml, model/residual_draws.py), 200 draws with numpy's default_rng and seed 20261223, the same draws at both corners, each searched once with the tone at the detector's free-running frequency. Each draw holds a multiplier output offset (sigma 0.655 mV, from the README's multiplier offset row, -2.09 to +1.84 mV at 3 sigma), a comparator input offset (sigma 0.787 mV, from its row, 2.36 mV at 3 sigma), a free-running offset between the tanks from the devices (sigma 500 ppm, offset_before_trim of the 16 samples at slow and fast in doc/mismatch_corners.md) and from the inductors (1 % of L taken as 3 sigma, an assumption), and a step error for each bank cell (the plan's 0.09 LSB sigma at the 31 to 32 step, units drawn one by one, an assumption, since no bank run under mismatch exists). Cold uses the same sigmas. The low and high figures are the residual's mean less and plus 3 sigma over the draws that lock.

## signoff's table

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| model, 200 mismatch draws: worst residual after the search, tone at the detector's frequency | at least -10, at most 10 | 4.326 | deg | tt | 4.191 | 4.326 | met on the schematic (stretch) |
| model, 200 mismatch draws: mean - 3 sigma of the residual after the search | at least -10 | -4.882 | deg | tt | -4.882 | -4.526 | met on the schematic (stretch) |
| model, 200 mismatch draws: mean + 3 sigma of the residual after the search | at most 10 | 4.982 | deg | tt | 4.651 | 4.982 | met on the schematic (stretch) |
| model, 200 mismatch draws: mean residual after the search | no limit | 0.05 | deg | tt | 0.05 | 0.063 | measured on the schematic (stretch) |
| model, 200 mismatch draws: sigma of the residual after the search | no limit | 1.644 | deg | tt | 1.53 | 1.644 | measured on the schematic (stretch) |
| model, 200 mismatch draws: draws whose VPH still beats after the search (left out of the residual's figures) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic (stretch) |
| model, 200 mismatch draws: sigma of the drawn free-running offset between the tanks at the reset setting | no limit | 1742.3 | ppm | tt | 1742.3 | 1742.3 | measured on the schematic (stretch) |
| model, 200 mismatch draws: lowest code the search ends at | no limit | 26 |  | tt | 26 | 26 | measured on the schematic (stretch) |
| model, 200 mismatch draws: highest code the search ends at | no limit | 40 |  | tt | 40 | 40 | measured on the schematic (stretch) |

## Each value

Every value that signoff read for a row, as it wrote them (spec/values.csv of the run).

| row | where | value | unit |
|---|---|---|---|
| draws_residual_worst | tt | 4.326 | deg |
| draws_residual_worst | cold | 4.191 | deg |
| draws_residual_low | tt | -4.882 | deg |
| draws_residual_low | cold | -4.526 | deg |
| draws_residual_high | tt | 4.982 | deg |
| draws_residual_high | cold | 4.651 | deg |
| draws_residual_mean | tt | 0.05 | deg |
| draws_residual_mean | cold | 0.063 | deg |
| draws_residual_sigma | tt | 1.644 | deg |
| draws_residual_sigma | cold | 1.53 | deg |
| draws_beating | tt | 0.0 |  |
| draws_beating | cold | 0.0 |  |
| draws_offset_sigma | tt | 1742.3 | ppm |
| draws_offset_sigma | cold | 1742.3 | ppm |
| draws_code_min | tt | 26.0 |  |
| draws_code_min | cold | 26.0 |  |
| draws_code_max | tt | 40.0 |  |
| draws_code_max | cold | 40.0 |  |
