# Residual under mismatch at every corner

Written by `make mismatch-corners` (scripts/record_runs.py) from `signoff sim signoff/captrim.toml search --corner slow,cold,fast --samples 8 --at csb=0 -j 4 --out build/mismatch_corners`, at commit fdfce4c, on 2026-12-23.

Each corner's first row is its run without mismatch; samples 1 to 8 are the draws that CI runs at tt (residual_mismatch).

Limits: residual_deg at least -10 and at most 10.

| run | code | null_code | code_error_lsb | residual_deg | offset_pre_ppm | lock_det_ppm | lock_ref_ppm | result |
|---|---|---|---|---|---|---|---|---|
| slow csb 0.0 | 32 | 31.93 | -0 | -0.035 | -51.6 | 1.3 | 2.4 | within limits |
| slow csb 0.0 sample 1 | 32 | 31.41 | -0.71 | -6.069 | -415.4 | 0.4 | -7 | within limits |
| slow csb 0.0 sample 2 | 31 | 30.96 | -0.01 | 0.256 | -727.6 | 5.3 | 3.3 | within limits |
| slow csb 0.0 sample 3 | 33 | 33.28 | 0.25 | 2.587 | 899.4 | 3.7 | 4.6 | within limits |
| slow csb 0.0 sample 4 | 33 | 32.43 | -0.58 | -5.288 | 301.7 | -1.2 | -7 | within limits |
| slow csb 0.0 sample 5 | 32 | 31.88 | -0.15 | -0.985 | -82.3 | -3.8 | 2.5 | within limits |
| slow csb 0.0 sample 6 | 32 | 31.88 | -0.27 | -1.712 | -87.5 | -0.2 | 0.1 | within limits |
| slow csb 0.0 sample 7 | 32 | 31.66 | -0.34 | -2.976 | -237.7 | -2.2 | 1.4 | within limits |
| slow csb 0.0 sample 8 | 32 | 32.38 | 0.49 | 4.772 | 264.1 | 2.1 | -0.5 | within limits |
| cold csb 0.0 | 32 | 31.94 | 0.01 | 0.083 | -40.7 | 9.9 | -3.6 | within limits |
| cold csb 0.0 sample 1 | 32 | 28.21 | -1.06 | -8.507 | -2656 | -1.2 | 4.8 | within limits |
| cold csb 0.0 sample 2 | 31 | 31.44 | 0.04 | 0.972 | -392.5 | -1.8 | -3.6 | within limits |
| cold csb 0.0 sample 3 | 33 | 33.98 | 0.73 | 7.195 | 1392 | 2.3 | -5.5 | within limits |
| cold csb 0.0 sample 4 | 33 | 32.75 | -0.21 | -0.322 | 525.3 | -0.6 | -1.1 | within limits |
| cold csb 0.0 sample 5 | 31 | 31.28 | 0.63 | 4.757 | -505.1 | 1 | 5.2 | within limits |
| cold csb 0.0 sample 6 | 31 | 31.21 | 0.21 | 1.451 | -554 | 6 | -3.7 | within limits |
| cold csb 0.0 sample 7 | 32 | 31.75 | -0.27 | -2.405 | -177.9 | -5 | -11.4 | within limits |
| cold csb 0.0 sample 8 | 32 | 32.72 | 0.72 | 6.427 | 503.4 | -2.6 | 0.9 | within limits |
| fast csb 0.0 | 32 | 32.02 | 0 | -0.056 | 13.8 | 1.5 | 1.6 | within limits |
| fast csb 0.0 sample 1 | 33 | 32.61 | -0.46 | -0.242 | 427.7 | -0.7 | 4.4 | within limits |
| fast csb 0.0 sample 2 | 31 | 30.8 | -0.22 | -3.543 | -844 | 0.1 | 4 | within limits |
| fast csb 0.0 sample 3 | 31 | 31.64 | 0.78 | 3.804 | -251.7 | -1.5 | 0.3 | within limits |
| fast csb 0.0 sample 4 | 31 | 31.05 | 0.17 | -1.785 | -665.5 | -1 | -2 | within limits |
| fast csb 0.0 sample 5 | 34 | 32.92 | -0.75 | -5.342 | 644.9 | 1.8 | 1.9 | within limits |
| fast csb 0.0 sample 6 | 35 | 34.07 | -0.82 | -3.436 | 1460 | 4.6 | 1.3 | within limits |
| fast csb 0.0 sample 7 | 32 | 31.87 | -0.13 | -1.3 | -89.3 | 2.7 | 1.3 | within limits |
| fast csb 0.0 sample 8 | 32 | 31.71 | -0.23 | -4.821 | -203.7 | -1.6 | -0.3 | within limits |

27 runs: 0 failed, 0 outside a limit.
