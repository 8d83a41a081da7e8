# The tone away from the detector

Written by `make tone-cases` (scripts/tone_cases.py), at commit 5c9a56b-dirty. Three sets of whole-circuit searches at 0 fF, each one `signoff sim` run:

- `signoff sim signoff/captrim.toml search --corner tt --samples 0 --at csb=0 -j 1 --out build/tone/tt_nominal` (exit 1)
- `signoff sim signoff/captrim.toml search --corner tt --samples 0 --at csb=0 -j 2 --out build/tone/tt_off --at tone_off=10e6,-10e6` (exit 1)
- `signoff sim signoff/captrim.toml search --corner fast --samples 0 --at csb=0 -j 1 --out build/tone/fast_tt_tone --at tone=8.155261e+09` (exit 1)

The typical tone, the detector's free-running frequency at tt read in run 1's prefix: 8155.261 MHz. lock_det_ppm and lock_ref_ppm are each oscillator's mean frequency against the tone over the last 5 ns of the zero window: a few ppm is locked, hundreds or more is beating.

## tt, tone at the detector's frequency

| run | f_det_mhz | code | null_code | code_error_lsb | residual_deg | vph_zero_mv | lock_det_ppm | lock_ref_ppm | result |
|---|---|---|---|---|---|---|---|---|---|
| tt csb 0.0 | 8155 | 32 | 32.04 | 0.01 | 0.054 | 0.035 | 3.1 | 1 | within limits |

1 runs: 0 failed, 0 outside the residual limit.

## tt, tone 10 MHz above and below

| run | f_det_mhz | code | null_code | code_error_lsb | residual_deg | vph_zero_mv | lock_det_ppm | lock_ref_ppm | result |
|---|---|---|---|---|---|---|---|---|---|
| tt csb 0.0 tone off -10000000.0 | 8155 | 32 | 32.04 | -0 | -0.065 | -0.501 | -1 | 1.3 | within limits |
| tt csb 0.0 tone off 10000000.0 | 8155 | 32 | 32.04 | -0 | -0.058 | -0.534 | -1.1 | 0.2 | within limits |

2 runs: 0 failed, 0 outside the residual limit.

## fast, tone at the typical corner's frequency

| run | f_det_mhz | code | null_code | code_error_lsb | residual_deg | vph_zero_mv | lock_det_ppm | lock_ref_ppm | result |
|---|---|---|---|---|---|---|---|---|---|
| fast csb 0.0 tone 8155261000.0 | 8517 | 60 | 32.02 | -27.82 | -72.69 (miss) | 7.485 | 4.341e+04 | 2.352e+04 | miss: residual_deg |

1 runs: 0 failed, 1 outside the residual limit.
