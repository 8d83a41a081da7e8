# Lock range and sensitivity at every corner

Written by `make lock-range` (scripts/record_runs.py) from `signoff sim signoff/captrim.toml sense --corner tt,slow,cold,fast --at tpre=120n -j 4 --out build/lock_range`, at commit 5c9a56b-dirty, on 2026-12-23.

The plan's window for the sense lock range is 28 to 45 MHz over corners (R10); no row of the specification holds it. f_lock_mhz is K over the phase slope at the centre (R11), with K taken from the detector's free-running shift across the +500 aF step, at the code the deck finds. The prefix is 120 ns here, against the 70 ns of the CI's run at tt: with 70 ns the sense bench's oscillators had not started at slow (2 mV at 60 ns) or cold (none at 70 ns), and both runs failed; they reach full swing by 100 ns.

Limits: f_lock_mhz at least 28 and at most 45.

| run | f_det_mhz | code | null_code | residual_zero_deg | sens_deg_per_af | k_khz_per_af | f_lock_mhz | sens_asym_pct | result |
|---|---|---|---|---|---|---|---|---|---|
| tt tpre 120n | 8134 | 35 | 35.21 | 0.991 | 0.03467 | 18.06 | 30.31 | -0.08 | within limits |
| slow tpre 120n | 7804 | 35 | 34.78 | -2.467 | 0.02671 | 16.22 | 35.12 | 1.03 | within limits |
| cold tpre 120n | 7797 | 35 | 34.72 | -2.073 | 0.02279 | 16.6 | 42.02 | 1.39 | within limits |
| fast tpre 120n | 8495 | 35 | 35.27 | 5.232 | 0.03867 | 21.62 | 32.65 | -0.18 | within limits |

4 runs: 0 failed, 0 outside a limit.
