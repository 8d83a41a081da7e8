# Corner crossings

Written by `make crossings` (scripts/record_doc.py) from `signoff sim records/crossings.toml bank trim swing vdev bias pd comp lock --samples 0 -j 4 --out build/records/crossings`, at commit f174acf, on 2026-12-23. signoff sim exited 0: every row that gates was met. A stretch row is printed and gates nothing. The table is signoff's own (spec/table.md of the run), copied.

Each block's shortest bench, without mismatch, at the locked corners and at three crossed ones that records/crossings.toml adds: ff_70c_108 (ff MOS, bcs passives, 1.08 V, 70 C), ss_bcs (ss MOS, bcs passives, 1.08 V, 70 C) and ff_wcs (ff MOS, wcs passives, 1.32 V, 0 C). The locked cold corner (ss MOS, wcs passives, 1.08 V, 0 C) is the fourth crossing. Rows with no corners list are judged at every corner; rows that name theirs are re-stated as stretch rows at the four crossings, as are the lock bench's figures.

## signoff's table

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| trim range above mid-code, share of the free-running frequency | at least 2 | 2.3498 | % | ff_70c_108 | 2.3498 | 2.5899 | met on the schematic |
| trim range below mid-code, share of the free-running frequency | at least 2 | 2.1435 | % | ff_70c_108 | 2.1435 | 2.332 | met on the schematic |
| largest step between adjacent codes of the trim bank | at most 350 | 329.02 | aF | tt | 329.02 | 329.02 | met on the schematic |
| differential tank swing after start-up from rest, the smaller of the two oscillators | at least 300 | 729.6 | mVpp | slow | 729.6 | 729.6 | met on the schematic |
| reference current after a supply ramp from 0 V, over its value at the intended operating point | at least 0.95, at most 1.05 | 1 |  | ff_wcs | 1 | 1 | met on the schematic |
| largest magnitude over frequency of the reference's positive-feedback loop gain | at most 0.9 | 0.51146 |  | ss_bcs | 0.46163 | 0.51146 | met on the schematic |
| largest drain-source, gate-source or gate-drain voltage of any device of the oscillator pair, injection on, acq on and off | at most 1.5 | 1.4633 | V | fast | 1.4633 | 1.4633 | met on the schematic |
| smallest input resolved with the right sign within one 5 ns strobe cycle | at most 500 | 200 | uV | tt | 100 | 200 | met on the schematic |
| multiplier gain at the quadrature point, differential after the filter | at least 0.2 | 0.20601 | V/rad | cold | 0.20601 | 0.24283 | met on the schematic |
| output follower gain from the multiplier output to VPH, per side, over the half of the +-30 deg range in which that side falls | at least 0.8 | 0.84301 | V/V | ff_70c_108 | 0.84301 | 0.86123 | met on the schematic |
| crossings: largest step between adjacent codes of the trim bank (trim_step names tt) | at most 350 | 368.68 | aF | ff_wcs | 298.65 | 368.68 | missed on the schematic (stretch) |
| crossings: differential tank swing after start-up from rest (swing names slow) | at least 300 | 510.3 | mVpp | cold | 510.3 | 1407.2 | met on the schematic (stretch) |
| crossings: largest device voltage of the oscillator pair (device_voltage names fast) | at most 1.5 | 1.4558 | V | ff_wcs | 1.2124 | 1.4558 | met on the schematic (stretch) |
| crossings: multiplier output offset without mismatch | no limit | -0.035084 | mV | cold | -0.035084 | -5.6824e-05 | measured on the schematic (stretch) |
| crossings: comparator input offset without mismatch | no limit | 0.02142 | mV | cold | 0.020822 | 0.038481 | measured on the schematic (stretch) |
| crossings, lock bench: detector free-running frequency | no limit | 7885.5 | MHz | cold | 7881.2 | 8608.6 | measured on the schematic (stretch) |
| crossings, lock bench: detector swing free-running | no limit | 934.2 | mVpp | cold | 934.2 | 1227 | measured on the schematic (stretch) |
| crossings, lock bench: detector swing locked | no limit | 1145.4 | mVpp | cold | 1145.4 | 1405.3 | measured on the schematic (stretch) |
| crossings, lock bench: residual phase at zero step | no limit | 0.004 | deg | cold | 0.004 | 0.483 | measured on the schematic (stretch) |
| crossings, lock bench: residual phase at +500 aF | no limit | 14.872 | deg | cold | 14.872 | 22.998 | measured on the schematic (stretch) |
| crossings, lock bench: residual phase at -500 aF | no limit | -14.687 | deg | cold | -23.269 | -14.687 | measured on the schematic (stretch) |
| crossings, lock bench: sensitivity over a +-500 aF step | no limit | 0.02956 | deg/aF | cold | 0.02956 | 0.04627 | measured on the schematic (stretch) |

## Each value

Every value that signoff read for a row, as it wrote them (spec/values.csv of the run).

| row | where | value | unit |
|---|---|---|---|
| trim_range_up | tt | 2.4772644982 | % |
| trim_range_up | slow | 2.5898504039 | % |
| trim_range_up | cold | 2.5802642012 | % |
| trim_range_up | fast | 2.3726945404 | % |
| trim_range_up | ff_70c_108 | 2.3498033576 | % |
| trim_range_up | ss_bcs | 2.4067180649 | % |
| trim_range_up | ff_wcs | 2.5398644776 | % |
| trim_range_down | tt | 2.2467087394 | % |
| trim_range_down | slow | 2.3320113678 | % |
| trim_range_down | cold | 2.3238927533 | % |
| trim_range_down | fast | 2.1481624554 | % |
| trim_range_down | ff_70c_108 | 2.1435185835 | % |
| trim_range_down | ss_bcs | 2.1832542223 | % |
| trim_range_down | ff_wcs | 2.3036205257 | % |
| trim_step | tt | 329.01709034 | aF |
| swing | slow | 729.6 | mVpp |
| bias_startup | tt | 1.0 |  |
| bias_startup | slow | 1.0 |  |
| bias_startup | cold | 1.0 |  |
| bias_startup | fast | 1.0 |  |
| bias_startup | ff_70c_108 | 1.0 |  |
| bias_startup | ss_bcs | 1.0 |  |
| bias_startup | ff_wcs | 0.999998 |  |
| bias_loop | tt | 0.484009 |  |
| bias_loop | slow | 0.497621 |  |
| bias_loop | cold | 0.495471 |  |
| bias_loop | fast | 0.474315 |  |
| bias_loop | ff_70c_108 | 0.492868 |  |
| bias_loop | ss_bcs | 0.511463 |  |
| bias_loop | ff_wcs | 0.461631 |  |
| device_voltage | fast | 1.463315 | V |
| comp_resolve | tt | 200.0 | uV |
| comp_resolve | slow | 200.0 | uV |
| comp_resolve | cold | 100.0 | uV |
| comp_resolve | fast | 100.0 | uV |
| comp_resolve | ff_70c_108 | 200.0 | uV |
| comp_resolve | ss_bcs | 200.0 | uV |
| comp_resolve | ff_wcs | 100.0 | uV |
| pd_gain | tt | 0.230689 | V/rad |
| pd_gain | slow | 0.213773 | V/rad |
| pd_gain | cold | 0.206007 | V/rad |
| pd_gain | fast | 0.237667 | V/rad |
| pd_gain | ff_70c_108 | 0.208459 | V/rad |
| pd_gain | ss_bcs | 0.211911 | V/rad |
| pd_gain | ff_wcs | 0.242832 | V/rad |
| follower_gain | tt | 0.854031 | V/V |
| follower_gain | slow | 0.848975 | V/V |
| follower_gain | cold | 0.855279 | V/V |
| follower_gain | fast | 0.860056 | V/V |
| follower_gain | ff_70c_108 | 0.84301 | V/V |
| follower_gain | ss_bcs | 0.847713 | V/V |
| follower_gain | ff_wcs | 0.861226 | V/V |
| trim_step_crossed | cold | 366.48115312 | aF |
| trim_step_crossed | ff_70c_108 | 298.64727223 | aF |
| trim_step_crossed | ss_bcs | 306.51220972 | aF |
| trim_step_crossed | ff_wcs | 368.67832262 | aF |
| swing_crossed | cold | 510.3 | mVpp |
| swing_crossed | ff_70c_108 | 1407.2 | mVpp |
| swing_crossed | ss_bcs | 1255.6 | mVpp |
| swing_crossed | ff_wcs | 914.9 | mVpp |
| device_voltage_crossed | cold | 1.244714 | V |
| device_voltage_crossed | ff_70c_108 | 1.212362 | V |
| device_voltage_crossed | ss_bcs | 1.281903 | V |
| device_voltage_crossed | ff_wcs | 1.455815 | V |
| pd_offset_nominal_crossed | cold | -0.0350837 | mV |
| pd_offset_nominal_crossed | ff_70c_108 | -5.68243e-05 | mV |
| pd_offset_nominal_crossed | ss_bcs | -7.33331e-05 | mV |
| pd_offset_nominal_crossed | ff_wcs | -0.0167037 | mV |
| comp_offset_nominal_crossed | cold | 0.0214195 | mV |
| comp_offset_nominal_crossed | ff_70c_108 | 0.038481 | mV |
| comp_offset_nominal_crossed | ss_bcs | 0.0379934 | mV |
| comp_offset_nominal_crossed | ff_wcs | 0.020822 | mV |
| lock_f_det_crossed | cold | 7885.534 | MHz |
| lock_f_det_crossed | ff_70c_108 | 8590.164 | MHz |
| lock_f_det_crossed | ss_bcs | 8608.615 | MHz |
| lock_f_det_crossed | ff_wcs | 7881.222 | MHz |
| lock_swing_crossed | cold | 934.2 | mVpp |
| lock_swing_crossed | ff_70c_108 | 1227.0 | mVpp |
| lock_swing_crossed | ss_bcs | 1182.6 | mVpp |
| lock_swing_crossed | ff_wcs | 1106.5 | mVpp |
| lock_swing_locked_crossed | cold | 1145.4 | mVpp |
| lock_swing_locked_crossed | ff_70c_108 | 1405.3 | mVpp |
| lock_swing_locked_crossed | ss_bcs | 1384.9 | mVpp |
| lock_swing_locked_crossed | ff_wcs | 1311.6 | mVpp |
| lock_residual_zero_crossed | cold | 0.004 | deg |
| lock_residual_zero_crossed | ff_70c_108 | 0.483 | deg |
| lock_residual_zero_crossed | ss_bcs | 0.028 | deg |
| lock_residual_zero_crossed | ff_wcs | 0.011 | deg |
| lock_residual_plus_crossed | cold | 14.872 | deg |
| lock_residual_plus_crossed | ff_70c_108 | 21.746 | deg |
| lock_residual_plus_crossed | ss_bcs | 22.998 | deg |
| lock_residual_plus_crossed | ff_wcs | 16.138 | deg |
| lock_residual_minus_crossed | cold | -14.687 | deg |
| lock_residual_minus_crossed | ff_70c_108 | -22.48 | deg |
| lock_residual_minus_crossed | ss_bcs | -23.269 | deg |
| lock_residual_minus_crossed | ff_wcs | -16.354 | deg |
| lock_sensitivity_crossed | cold | 0.02956 | deg/aF |
| lock_sensitivity_crossed | ff_70c_108 | 0.04423 | deg/aF |
| lock_sensitivity_crossed | ss_bcs | 0.04627 | deg/aF |
| lock_sensitivity_crossed | ff_wcs | 0.03249 | deg/aF |
