# Corner crossings

Written by `make crossings` (scripts/crossings.py), which ran `signoff sim build/crossings/crossings.toml bank trim swing vdev bias pd comp lock --corner ss_0c_108,ff_70c_108,ss_bcs,ff_wcs --samples 0 -j 2 --out build/crossings/run`, at commit 5c9a56b (when the runs started; the doc was rewritten by --judge-only at 5c9a56b-dirty), on 2026-12-22. The runs took 20.9 minutes of wall time and 2501 CPU seconds (user and system time of signoff and its ngspice runs) on 2 cores.

A record made outside CI. The locked corners (signoff/captrim.limits.toml) pair slow passives with slow MOS and fast passives with fast MOS; here each block's shortest bench runs once at four crossed conditions, without mismatch, on the schematics netlisted by `make all`.

## Conditions

| Crossing | MOS | res, cap, hbt | VDD (V) | Temperature (C) | Note |
|---|---|---|---|---|---|
| 1. ss_0c_108 | ss | wcs | 1.08 | 0 | slow process, 0 C, 1.08 V; the same conditions as the configuration's 'cold' corner; run again here so that the record stands on its own |
| 2. ff_70c_108 | ff | bcs | 1.08 | 70 | fast process, 70 C, 1.08 V |
| 3. ss_bcs | ss | bcs | 1.08 | 70 | slow MOS with fast passives, 70 C, 1.08 V |
| 4. ff_wcs | ff | wcs | 1.32 | 0 | fast MOS with slow passives, 0 C, 1.32 V |

The corners are not in the locked configuration. The script writes build/crossings/crossings.toml, which includes signoff/captrim.toml (which itself includes signoff/captrim.limits.toml; the include paths resolve from the project's root and the nested include adds up) and adds the four [[corner]] entries; `signoff validate` reads it before the run. `--corner` puts the four in place of each row's corners, and `--samples 0` leaves the mismatch rows out of signoff's own table.

## Benches

| Bench | Block | Rows judged |
|---|---|---|
| bank | cap_bank | trim_step (bank.step_max_af, tt only) |
| trim | osc_core, inj_net (trim range) | trim_range_up (trim.range_up_pct, binding); trim_range_down (trim.range_dn_pct, binding) |
| swing | osc_core, inj_net (start-up from rest) | swing (swing.swing_mvpp, binding) |
| vdev | osc_core, inj_net (device voltage) | device_voltage (vdev.vdev_max_v, binding) |
| bias | beta_ref | bias_startup (bias.start_ratio, binding); bias_loop (bias.loop_gain_max, binding) |
| pd | gilbert_pd, sf_out | pd_gain (pd.kpd_v_per_rad, binding); pd_offset (pd.offset_mv, mismatch) |
| comp | preamp, strongarm | comp_offset (comp.offset_mv, mismatch); comp_resolve (comp.resolve_uv, binding) |
| lock | the locked pair | none; its figures f_det_mhz, swing_mvpp, residual_zero_deg, residual_plus_deg, residual_minus_deg, swing_locked_mvpp, sens_deg_per_af are recorded and must be printed |

Judging: a run fails if signoff voided it, if its logs hold a fatal ngspice line, or if a figure that a row names (for lock, its post script's figures) is absent or not a number. A binding row is met when every value printed under its figure lies within its limits (a value that meets a lone max only by being negative is a miss, as in signoff). A row whose corners name only tt is evaluated for the record and marked "row names tt only" when outside, not miss. Stretch rows are printed only; rows with samples are mismatch rows and are not judged here, but the nominal figure is recorded. The swing row names the slow corner and the device-voltage row the fast corner; both bind here.

## Summary

| Bench | ss_0c_108 | ff_70c_108 | ss_bcs | ff_wcs |
|---|---|---|---|---|
| bank | outside (row names tt only) | met (row names tt only) | met (row names tt only) | outside (row names tt only) |
| trim | met | met | met | met |
| swing | met | met | met | met |
| vdev | met | met | met | met |
| bias | met | met | met | met |
| pd | met | met | met | met |
| comp | met | met | met | met |
| lock | recorded | recorded | recorded | recorded |

32 runs: 0 failed, 0 with a binding row missed, 2 with a tt-only row outside its limit.

## Failures and misses

- Outside, row names tt only: bank at ss_0c_108: trim_step bank.step_max_af = 366.5 against <= 350 aF
- Outside, row names tt only: bank at ff_wcs: trim_step bank.step_max_af = 368.7 against <= 350 aF

`signoff sim` exited 1; it exits 1 whenever a row, tt-only ones included, is outside at a given corner. The verdicts above are this record's.

signoff's own table of the runs (spec/values.csv) holds the same values for every row judged here.

## Margins

The least margin of each row over the four crossings, as a share of its limit.

| Row | Figure | Limit | Worst value | At | Margin | Note |
|---|---|---|---|---|---|---|
| trim_step | bank.step_max_af | <= 350 aF | 368.7 | ff_wcs | -5.3 % | row names tt only |
| trim_range_up | trim.range_up_pct | >= 2 % | 2.361 | ff_70c_108 | +18.1 % |  |
| trim_range_down | trim.range_dn_pct | >= 2 % | 2.157 | ff_70c_108 | +7.9 % |  |
| swing | swing.swing_mvpp | >= 300 mVpp | 550.2 | ss_0c_108 | +83.4 % |  |
| device_voltage | vdev.vdev_max_v | <= 1.5 V | 1.456 | ff_wcs | +2.9 % |  |
| bias_startup | bias.start_ratio | >= 0.95 and <= 1.05 | 1 | ss_0c_108 | +4.8 % |  |
| bias_loop | bias.loop_gain_max | <= 0.9 | 0.5115 | ss_bcs | +43.2 % |  |
| pd_gain | pd.kpd_v_per_rad | >= 0.2 V/rad | 0.2248 | ss_0c_108 | +12.4 % |  |
| comp_resolve | comp.resolve_uv | <= 500 uV | 500 | ss_bcs | +0.0 % | the bench tries +-1000, 500, 200 and 100 uV after its offset search, so the figure takes only those values: 500 means a +-200 uV trial was not resolved within its cycle |

## ss_0c_108: slow process, 0 C, 1.08 V

| Bench | Figure | Value | Limit | Row | Verdict |
|---|---|---|---|---|---|
| bank | step_max_af | 366.5 | <= 350 aF | trim_step | outside; row names tt only |
| trim | range_up_pct | 2.595 | >= 2 % | trim_range_up | met |
| trim | range_dn_pct | 2.339 | >= 2 % | trim_range_down | met |
| swing | swing_mvpp | 550.2 | >= 300 mVpp | swing | met |
| vdev | vdev_max_v | 1.247 | <= 1.5 V | device_voltage | met |
| bias | start_ratio | 1 | >= 0.95 and <= 1.05 | bias_startup | met |
| bias | loop_gain_max | 0.4955 | <= 0.9 | bias_loop | met |
| pd | kpd_v_per_rad | 0.2248 | >= 0.2 V/rad | pd_gain | met |
| pd | offset_mv | -0.1404 | <= 2.5 mV | pd_offset | mismatch row, not judged here (nominal) |
| comp | offset_mv | 0.03791 | <= 2.5 mV | comp_offset | mismatch row, not judged here (nominal) |
| comp | resolve_uv | 100 | <= 500 uV | comp_resolve | met |
| lock | f_det_mhz | 7911 | - | - | recorded |
| lock | swing_mvpp | 945 | - | - | recorded |
| lock | residual_zero_deg | 0.005 | - | - | recorded |
| lock | residual_plus_deg | 15.08 | - | - | recorded |
| lock | residual_minus_deg | -14.9 | - | - | recorded |
| lock | swing_locked_mvpp | 1158 | - | - | recorded |
| lock | sens_deg_per_af | 0.02998 | - | - | recorded |

## ff_70c_108: fast process, 70 C, 1.08 V

| Bench | Figure | Value | Limit | Row | Verdict |
|---|---|---|---|---|---|
| bank | step_max_af | 298.6 | <= 350 aF | trim_step | met |
| trim | range_up_pct | 2.361 | >= 2 % | trim_range_up | met |
| trim | range_dn_pct | 2.157 | >= 2 % | trim_range_down | met |
| swing | swing_mvpp | 1432 | >= 300 mVpp | swing | met |
| vdev | vdev_max_v | 1.212 | <= 1.5 V | device_voltage | met |
| bias | start_ratio | 1 | >= 0.95 and <= 1.05 | bias_startup | met |
| bias | loop_gain_max | 0.4929 | <= 0.9 | bias_loop | met |
| pd | kpd_v_per_rad | 0.2708 | >= 0.2 V/rad | pd_gain | met |
| pd | offset_mv | -0.002191 | <= 2.5 mV | pd_offset | mismatch row, not judged here (nominal) |
| comp | offset_mv | 0.03857 | <= 2.5 mV | comp_offset | mismatch row, not judged here (nominal) |
| comp | resolve_uv | 200 | <= 500 uV | comp_resolve | met |
| lock | f_det_mhz | 8617 | - | - | recorded |
| lock | swing_mvpp | 1238 | - | - | recorded |
| lock | residual_zero_deg | 0.035 | - | - | recorded |
| lock | residual_plus_deg | 21.92 | - | - | recorded |
| lock | residual_minus_deg | -22.66 | - | - | recorded |
| lock | swing_locked_mvpp | 1416 | - | - | recorded |
| lock | sens_deg_per_af | 0.04457 | - | - | recorded |

## ss_bcs: slow MOS with fast passives, 70 C, 1.08 V

| Bench | Figure | Value | Limit | Row | Verdict |
|---|---|---|---|---|---|
| bank | step_max_af | 306.5 | <= 350 aF | trim_step | met |
| trim | range_up_pct | 2.416 | >= 2 % | trim_range_up | met |
| trim | range_dn_pct | 2.199 | >= 2 % | trim_range_down | met |
| swing | swing_mvpp | 1291 | >= 300 mVpp | swing | met |
| vdev | vdev_max_v | 1.283 | <= 1.5 V | device_voltage | met |
| bias | start_ratio | 1 | >= 0.95 and <= 1.05 | bias_startup | met |
| bias | loop_gain_max | 0.5115 | <= 0.9 | bias_loop | met |
| pd | kpd_v_per_rad | 0.2319 | >= 0.2 V/rad | pd_gain | met |
| pd | offset_mv | -0.00578 | <= 2.5 mV | pd_offset | mismatch row, not judged here (nominal) |
| comp | offset_mv | 0.08322 | <= 2.5 mV | comp_offset | mismatch row, not judged here (nominal) |
| comp | resolve_uv | 500 | <= 500 uV | comp_resolve | met |
| lock | f_det_mhz | 8636 | - | - | recorded |
| lock | swing_mvpp | 1195 | - | - | recorded |
| lock | residual_zero_deg | 0.073 | - | - | recorded |
| lock | residual_plus_deg | 23.27 | - | - | recorded |
| lock | residual_minus_deg | -23.59 | - | - | recorded |
| lock | swing_locked_mvpp | 1398 | - | - | recorded |
| lock | sens_deg_per_af | 0.04686 | - | - | recorded |

## ff_wcs: fast MOS with slow passives, 0 C, 1.32 V

| Bench | Figure | Value | Limit | Row | Verdict |
|---|---|---|---|---|---|
| bank | step_max_af | 368.7 | <= 350 aF | trim_step | outside; row names tt only |
| trim | range_up_pct | 2.557 | >= 2 % | trim_range_up | met |
| trim | range_dn_pct | 2.315 | >= 2 % | trim_range_down | met |
| swing | swing_mvpp | 953.7 | >= 300 mVpp | swing | met |
| vdev | vdev_max_v | 1.456 | <= 1.5 V | device_voltage | met |
| bias | start_ratio | 1 | >= 0.95 and <= 1.05 | bias_startup | met |
| bias | loop_gain_max | 0.4616 | <= 0.9 | bias_loop | met |
| pd | kpd_v_per_rad | 0.4101 | >= 0.2 V/rad | pd_gain | met |
| pd | offset_mv | -0.1433 | <= 2.5 mV | pd_offset | mismatch row, not judged here (nominal) |
| comp | offset_mv | 0.007849 | <= 2.5 mV | comp_offset | mismatch row, not judged here (nominal) |
| comp | resolve_uv | 100 | <= 500 uV | comp_resolve | met |
| lock | f_det_mhz | 7907 | - | - | recorded |
| lock | swing_mvpp | 1117 | - | - | recorded |
| lock | residual_zero_deg | 0.015 | - | - | recorded |
| lock | residual_plus_deg | 16.31 | - | - | recorded |
| lock | residual_minus_deg | -16.56 | - | - | recorded |
| lock | swing_locked_mvpp | 1323 | - | - | recorded |
| lock | sens_deg_per_af | 0.03287 | - | - | recorded |

## Everything each run printed

Each run's "name = number" lines (a measure's window dropped; the post script's names over the deck's), for the record. Runs are in build/crossings/run/spec/BENCH/CORNER/.

- bank at ss_0c_108: step_max_af = 366.5, step_min_af = 355.5, step_mean_af = 360, dnl_max_lsb = 0.018, dnl_max_af = 6.479, half_af = 175.7, q_min = 50.21, q0 = 77.52, q63 = 50.21, c0_ff = 62.18, c32_ff = 73.7, c32h_ff = 73.88, c63_ff = 84.86
- trim at ss_0c_108: f32_mhz = 7921, range_up_pct = 2.595, range_dn_pct = 2.339, acq_shift_mhz = -13.73, fdet_mhz = 7906, swing_mvpp = 925.2
- swing at ss_0c_108: swing_det_mvpp = 551, f_det_mhz = 7823, t_start_det_ns = 50.11, swing_ref_mvpp = 550.2, f_ref_mhz = 7822, t_start_ref_ns = 51.9, swing_mvpp = 550.2, idd_ma = 1.789
- vdev at ss_0c_108: vdev_max_v = 1.247, vdev_sense_v = 1.217, vdev_acq_v = 1.247, vdev_junction_v = 1.484, finj_mhz = 7920
- bias at ss_0c_108: iref_ua = 14.38, idd_ua = 116.2, iout_dv_pct = -5.54, loop_gain_max = 0.4955, istart = 1.438e-05, start_ratio = 1, t_start = 9.368e-07
- pd at ss_0c_108: vlag = 0.03911, vphlag = 0.03341, vlead = -0.03934, vphlead = -0.03363, vs1 = 0.03803, vs2 = -0.03883, t63 = 3.58e-08, vquad = -0.0001404, avcm_p = 0.72, avcm_n = 0.7201, avph_p = 0.2081, avph_n = 0.2082, kpd_v_per_rad = 0.2248, lag_sign = 1, offset_mv = -0.1404, vcm_v = 0.72, vph_cm_v = 0.2082, sf_gain = 0.8545, tau_ns = 5.8
- comp at ss_0c_108: trip_v = 3.791e-05, cmp_v = 6.693e-06 .. 1.08 (8 values), split_v = 0.7435 .. 1.056 (8 values), undecided_s = 1.317e-09 .. 2.117e-09 (8 values), vpa_plus = 0.006765, vpa_minus = -0.006093, ipa_a = 0.0001859, offset_mv = 0.03791, resolve_uv = 100, gain = 6.429, idd_ua = 185.9, decide_ns = 2.117
- lock at ss_0c_108: tfirst = 2.409e-08, tlast = 2.788e-08, f_det_mhz = 7911, swing_mvpp = 945, residual_zero_deg = 0.005, residual_plus_deg = 15.08, residual_minus_deg = -14.9, swing_locked_mvpp = 1158, sens_deg_per_af = 0.02998
- bank at ff_70c_108: step_max_af = 298.6, step_min_af = 281.4, step_mean_af = 286.1, dnl_max_lsb = 0.0439, dnl_max_af = 12.56, half_af = 144.6, q_min = 60.5, q0 = 76.38, q63 = 60.5, c0_ff = 52.52, c32_ff = 61.68, c32h_ff = 61.82, c63_ff = 70.54
- trim at ff_70c_108: f32_mhz = 8630, range_up_pct = 2.361, range_dn_pct = 2.157, acq_shift_mhz = -12.02, fdet_mhz = 8618, swing_mvpp = 1214
- swing at ff_70c_108: swing_det_mvpp = 1432, f_det_mhz = 8512, t_start_det_ns = 25.61, swing_ref_mvpp = 1433, f_ref_mhz = 8512, t_start_ref_ns = 25.61, swing_mvpp = 1432, idd_ma = 3.422
- vdev at ff_70c_108: vdev_max_v = 1.212, vdev_sense_v = 1.18, vdev_acq_v = 1.212, vdev_junction_v = 1.5, finj_mhz = 8630
- bias at ff_70c_108: iref_ua = 26.43, idd_ua = 212.5, iout_dv_pct = -4.104, loop_gain_max = 0.4929, istart = 2.643e-05, start_ratio = 1, t_start = 9.174e-07
- pd at ff_70c_108: vlag = 0.04726, vphlag = 0.03961, vlead = -0.04727, vphlead = -0.03962, vs1 = 0.04713, vs2 = -0.04708, t63 = 3.442e-08, vquad = -2.191e-06, avcm_p = 0.6258, avcm_n = 0.6258, avph_p = 0.2347, avph_n = 0.2347, kpd_v_per_rad = 0.2708, lag_sign = 1, offset_mv = -0.002191, vcm_v = 0.6258, vph_cm_v = 0.2347, sf_gain = 0.8383, tau_ns = 4.418
- comp at ff_70c_108: trip_v = 3.857e-05, cmp_v = 3.038e-05 .. 1.08 (8 values), split_v = -0.9509 .. 1.051 (8 values), undecided_s = 1.195e-09 .. 1.84e-09 (8 values), vpa_plus = 0.005248, vpa_minus = -0.004695, ipa_a = 0.0002033, offset_mv = 0.03857, resolve_uv = 200, gain = 4.971, idd_ua = 203.3, decide_ns = 1.84
- lock at ff_70c_108: tfirst = 2.408e-08, tlast = 2.756e-08, f_det_mhz = 8617, swing_mvpp = 1238, residual_zero_deg = 0.035, residual_plus_deg = 21.92, residual_minus_deg = -22.66, swing_locked_mvpp = 1416, sens_deg_per_af = 0.04457
- bank at ss_bcs: step_max_af = 306.5, step_min_af = 279.7, step_mean_af = 286.2, dnl_max_lsb = 0.07108, dnl_max_af = 20.34, half_af = 143.3, q_min = 54.15, q0 = 91.45, q63 = 54.15, c0_ff = 52.49, c32_ff = 61.66, c32h_ff = 61.8, c63_ff = 70.52
- trim at ss_bcs: f32_mhz = 8649, range_up_pct = 2.416, range_dn_pct = 2.199, acq_shift_mhz = -14.53, fdet_mhz = 8634, swing_mvpp = 1170
- swing at ss_bcs: swing_det_mvpp = 1294, f_det_mhz = 8545, t_start_det_ns = 32.3, swing_ref_mvpp = 1291, f_ref_mhz = 8545, t_start_ref_ns = 32.53, swing_mvpp = 1291, idd_ma = 2.954
- vdev at ss_bcs: vdev_max_v = 1.283, vdev_sense_v = 1.267, vdev_acq_v = 1.283, vdev_junction_v = 1.51, finj_mhz = 8649
- bias at ss_bcs: iref_ua = 23.91, idd_ua = 192.7, iout_dv_pct = -5.592, loop_gain_max = 0.5115, istart = 2.391e-05, start_ratio = 1, t_start = 9.331e-07
- pd at ss_bcs: vlag = 0.04047, vphlag = 0.0341, vlead = -0.04048, vphlead = -0.03411, vs1 = 0.04033, vs2 = -0.04031, t63 = 3.48e-08, vquad = -5.78e-06, avcm_p = 0.7151, avcm_n = 0.7151, avph_p = 0.2196, avph_n = 0.2196, kpd_v_per_rad = 0.2319, lag_sign = 1, offset_mv = -0.00578, vcm_v = 0.7151, vph_cm_v = 0.2196, sf_gain = 0.8426, tau_ns = 4.802
- comp at ss_bcs: trip_v = 8.322e-05, cmp_v = 2.673e-05 .. 1.08 (8 values), split_v = -0.8277 .. 1.015 (8 values), undecided_s = 1.558e-09 .. 2.442e-09 (8 values), vpa_plus = 0.004922, vpa_minus = -0.004011, ipa_a = 0.0001899, offset_mv = 0.08322, resolve_uv = 500, gain = 4.466, idd_ua = 189.9, decide_ns = 2.075
- lock at ss_bcs: tfirst = 2.404e-08, tlast = 2.751e-08, f_det_mhz = 8636, swing_mvpp = 1195, residual_zero_deg = 0.073, residual_plus_deg = 23.27, residual_minus_deg = -23.59, swing_locked_mvpp = 1398, sens_deg_per_af = 0.04686
- bank at ff_wcs: step_max_af = 368.7, step_min_af = 350.9, step_mean_af = 362.5, dnl_max_lsb = 0.03217, dnl_max_af = 11.66, half_af = 179.8, q_min = 54.18, q0 = 54.18, q63 = 72.13, c0_ff = 62.09, c32_ff = 73.69, c32h_ff = 73.86, c63_ff = 84.93
- trim at ff_wcs: f32_mhz = 7916, range_up_pct = 2.557, range_dn_pct = 2.315, acq_shift_mhz = -13.97, fdet_mhz = 7903, swing_mvpp = 1096
- swing at ff_wcs: swing_det_mvpp = 953.7, f_det_mhz = 7826, t_start_det_ns = 27.47, swing_ref_mvpp = 956.7, f_ref_mhz = 7826, t_start_ref_ns = 26.83, swing_mvpp = 953.7, idd_ma = 2.667
- vdev at ff_wcs: vdev_max_v = 1.456, vdev_sense_v = 1.42, vdev_acq_v = 1.456, vdev_junction_v = 1.768, finj_mhz = 7916
- bias at ff_wcs: iref_ua = 18.42, idd_ua = 148.4, iout_dv_pct = -2.987, loop_gain_max = 0.4616, istart = 1.842e-05, start_ratio = 1, t_start = 9.111e-07
- pd at ff_wcs: vlag = 0.07147, vphlag = 0.06149, vlead = -0.07167, vphlead = -0.06167, vs1 = 0.07032, vs2 = -0.07064, t63 = 3.613e-08, vquad = -0.0001433, avcm_p = 0.7825, avcm_n = 0.7827, avph_p = 0.3551, avph_n = 0.3552, kpd_v_per_rad = 0.4101, lag_sign = 1, offset_mv = -0.1433, vcm_v = 0.7826, vph_cm_v = 0.3551, sf_gain = 0.8604, tau_ns = 6.132
- comp at ff_wcs: trip_v = 7.849e-06, cmp_v = 1.101e-05 .. 1.32 (8 values), split_v = 1.307 .. 1.308 (8 values), undecided_s = 7.775e-10 .. 9.928e-10 (8 values), vpa_plus = 0.007213, vpa_minus = -0.006688, ipa_a = 0.0002162, offset_mv = 0.007849, resolve_uv = 100, gain = 6.951, idd_ua = 216.2, decide_ns = 0.9928
- lock at ff_wcs: tfirst = 2.41e-08, tlast = 2.789e-08, f_det_mhz = 7907, swing_mvpp = 1117, residual_zero_deg = 0.015, residual_plus_deg = 16.31, residual_minus_deg = -16.56, swing_locked_mvpp = 1323, sens_deg_per_af = 0.03287
