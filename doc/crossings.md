# Corner crossings

Written by `make crossings` (scripts/record_doc.py) from `signoff sim records/crossings.toml bank trim swing vdev bias pd comp lock --samples 0 -j 4 --out build/records/crossings`, at commit cf08ef0, on 2026-12-23. signoff sim exited 0: every row that gates was met. A stretch row is printed and gates nothing. The table is signoff's own (spec/table.md of the run), copied.

Each block's shortest bench, without mismatch, at the locked corners and at three crossed ones that records/crossings.toml adds: ff_70c_108 (ff MOS, bcs passives, 1.08 V, 70 C), ss_bcs (ss MOS, bcs passives, 1.08 V, 70 C) and ff_wcs (ff MOS, wcs passives, 1.32 V, 0 C). The locked cold corner (ss MOS, wcs passives, 1.08 V, 0 C) is the fourth crossing. Rows with no corners list are judged at every corner; rows that name theirs are re-stated as stretch rows at the four crossings, as are the lock bench's figures.

## signoff's table

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| trim range above mid-code, share of the free-running frequency | at least 2 | 2.342 | % | ff_70c_108 | 2.342 | 2.6892 | met on the schematic |
| trim range below mid-code, share of the free-running frequency | at least 2 | 2.1447 | % | fast | 2.1447 | 2.41 | met on the schematic |
| largest step between adjacent codes of the trim bank | at most 350 | 336.55 | aF | tt | 336.55 | 336.55 | met |
| differential tank swing after start-up from rest, the smaller of the two oscillators | at least 300 | 728.2 | mVpp | slow | 728.2 | 728.2 | met on the schematic |
| reference current after a supply ramp from 0 V, over its value at the intended operating point | at least 0.95, at most 1.05 | 1 |  | ff_wcs | 1 | 1 | met on the schematic |
| largest magnitude over frequency of the reference's positive-feedback loop gain | at most 0.9 | 0.51146 |  | ss_bcs | 0.46163 | 0.51146 | met on the schematic |
| largest drain-source, gate-source or gate-drain voltage of any device of the oscillator pair, injection on, acq on and off | at most 1.5 | 1.4239 | V | fast | 1.4239 | 1.4239 | met on the schematic |
| smallest input resolved with the right sign within one 5 ns strobe cycle | at most 500 | 200 | uV | tt | 100 | 200 | met on the schematic |
| multiplier gain at the quadrature point, differential after the filter | at least 0.2 | 0.20601 | V/rad | cold | 0.20601 | 0.24283 | met on the schematic |
| output follower gain from the multiplier output to VPH, per side, over the half of the +-30 deg range in which that side falls | at least 0.8 | 0.84301 | V/V | ff_70c_108 | 0.84301 | 0.86123 | met on the schematic |
| crossings: largest step between adjacent codes of the trim bank (trim_step names tt) | at most 350 | 373.16 | aF | ff_wcs | 329.26 | 373.16 | missed (stretch) |
| crossings: differential tank swing after start-up from rest (swing names slow) | at least 300 | 515.6 | mVpp | cold | 515.6 | 1401.8 | met on the schematic (stretch) |
| crossings: largest device voltage of the oscillator pair (device_voltage names fast) | at most 1.5 | 1.4313 | V | ff_wcs | 1.2005 | 1.4313 | met on the schematic (stretch) |
| crossings: multiplier output offset without mismatch | no limit | -0.035084 | mV | cold | -0.035084 | -5.6824e-05 | measured on the schematic (stretch) |
| crossings: comparator input offset without mismatch | no limit | 0.02142 | mV | cold | 0.020822 | 0.038481 | measured on the schematic (stretch) |
| crossings, lock bench: detector free-running frequency | no limit | 7956.9 | MHz | cold | 7956.9 | 8519.8 | measured on the schematic (stretch) |
| crossings, lock bench: detector swing free-running | no limit | 956.8 | mVpp | cold | 956.8 | 1209.1 | measured on the schematic (stretch) |
| crossings, lock bench: detector swing locked | no limit | 1173.9 | mVpp | cold | 1173.9 | 1387.1 | measured on the schematic (stretch) |
| crossings, lock bench: residual phase at zero step | no limit | -0.142 | deg | cold | -0.286 | -0.142 | measured on the schematic (stretch) |
| crossings, lock bench: residual phase at +500 aF | no limit | 15.066 | deg | cold | 15.066 | 21.602 | measured on the schematic (stretch) |
| crossings, lock bench: residual phase at -500 aF | no limit | -15.264 | deg | cold | -22.103 | -15.264 | measured on the schematic (stretch) |
| crossings, lock bench: sensitivity over a +-500 aF step | no limit | 0.03033 | deg/aF | cold | 0.03033 | 0.0437 | measured on the schematic (stretch) |

## Each value

Every value that signoff read for a row, as it wrote them (spec/values.csv of the run).

| row | where | value | unit |
|---|---|---|---|
| trim_range_up | tt | 2.5049864039 | % |
| trim_range_up | slow | 2.6891867033 | % |
| trim_range_up | cold | 2.6858630892 | % |
| trim_range_up | fast | 2.3502181722 | % |
| trim_range_up | ff_70c_108 | 2.341972302 | % |
| trim_range_up | ss_bcs | 2.4037043913 | % |
| trim_range_up | ff_wcs | 2.6080913513 | % |
| trim_range_down | tt | 2.2882589247 | % |
| trim_range_down | slow | 2.4083864555 | % |
| trim_range_down | cold | 2.4100444433 | % |
| trim_range_down | fast | 2.1447086863 | % |
| trim_range_down | ff_70c_108 | 2.1491848459 | % |
| trim_range_down | ss_bcs | 2.1806485265 | % |
| trim_range_down | ff_wcs | 2.3833444604 | % |
| trim_step | tt | 336.55225169 | aF |
| swing | slow | 728.2 | mVpp |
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
| device_voltage | fast | 1.423879 | V |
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
| trim_step_crossed | cold | 367.87115836 | aF |
| trim_step_crossed | ff_70c_108 | 329.25857328 | aF |
| trim_step_crossed | ss_bcs | 338.69741396 | aF |
| trim_step_crossed | ff_wcs | 373.16236239 | aF |
| swing_crossed | cold | 515.6 | mVpp |
| swing_crossed | ff_70c_108 | 1401.8 | mVpp |
| swing_crossed | ss_bcs | 1230.4 | mVpp |
| swing_crossed | ff_wcs | 965.4 | mVpp |
| device_voltage_crossed | cold | 1.227894 | V |
| device_voltage_crossed | ff_70c_108 | 1.200492 | V |
| device_voltage_crossed | ss_bcs | 1.247893 | V |
| device_voltage_crossed | ff_wcs | 1.431296 | V |
| pd_offset_nominal_crossed | cold | -0.0350837 | mV |
| pd_offset_nominal_crossed | ff_70c_108 | -5.68243e-05 | mV |
| pd_offset_nominal_crossed | ss_bcs | -7.33331e-05 | mV |
| pd_offset_nominal_crossed | ff_wcs | -0.0167037 | mV |
| comp_offset_nominal_crossed | cold | 0.0214195 | mV |
| comp_offset_nominal_crossed | ff_70c_108 | 0.038481 | mV |
| comp_offset_nominal_crossed | ss_bcs | 0.0379934 | mV |
| comp_offset_nominal_crossed | ff_wcs | 0.020822 | mV |
| lock_f_det_crossed | cold | 7956.932 | MHz |
| lock_f_det_crossed | ff_70c_108 | 8511.995 | MHz |
| lock_f_det_crossed | ss_bcs | 8519.775 | MHz |
| lock_f_det_crossed | ff_wcs | 7958.261 | MHz |
| lock_swing_crossed | cold | 956.8 | mVpp |
| lock_swing_crossed | ff_70c_108 | 1209.1 | mVpp |
| lock_swing_crossed | ss_bcs | 1144.8 | mVpp |
| lock_swing_crossed | ff_wcs | 1166.8 | mVpp |
| lock_swing_locked_crossed | cold | 1173.9 | mVpp |
| lock_swing_locked_crossed | ff_70c_108 | 1387.1 | mVpp |
| lock_swing_locked_crossed | ss_bcs | 1347.0 | mVpp |
| lock_swing_locked_crossed | ff_wcs | 1371.3 | mVpp |
| lock_residual_zero_crossed | cold | -0.142 | deg |
| lock_residual_zero_crossed | ff_70c_108 | -0.203 | deg |
| lock_residual_zero_crossed | ss_bcs | -0.192 | deg |
| lock_residual_zero_crossed | ff_wcs | -0.286 | deg |
| lock_residual_plus_crossed | cold | 15.066 | deg |
| lock_residual_plus_crossed | ff_70c_108 | 21.126 | deg |
| lock_residual_plus_crossed | ss_bcs | 21.602 | deg |
| lock_residual_plus_crossed | ff_wcs | 16.614 | deg |
| lock_residual_minus_crossed | cold | -15.264 | deg |
| lock_residual_minus_crossed | ff_70c_108 | -22.007 | deg |
| lock_residual_minus_crossed | ss_bcs | -22.103 | deg |
| lock_residual_minus_crossed | ff_wcs | -17.209 | deg |
| lock_sensitivity_crossed | cold | 0.03033 | deg/aF |
| lock_sensitivity_crossed | ff_70c_108 | 0.04313 | deg/aF |
| lock_sensitivity_crossed | ss_bcs | 0.0437 | deg/aF |
| lock_sensitivity_crossed | ff_wcs | 0.03382 | deg/aF |
