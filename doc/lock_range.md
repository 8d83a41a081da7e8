# Lock range and sensitivity at every corner

Written by `make lock-range` (scripts/record_doc.py) from `signoff sim records/lock_range.toml sense --samples 0 -j 4 --out build/records/lock-range`, at commit 8872bbf, on 2026-12-23. signoff sim exited 0: every row that gates was met. A stretch row is printed and gates nothing. The table is signoff's own (spec/table.md of the run), copied.

The sense bench at every corner with a 120 ns prefix (records/lock_range.toml), against the 70 ns of the CI's run at tt: with 70 ns the oscillators have not started at slow or cold. The plan's window for the lock range is 28 to 45 MHz over corners (R10); no locked row holds it. f_lock_mhz is K over the phase slope at the centre (R11), with K (k_khz_per_af) the detector's free-running shift across the +500 aF step, at the code the deck finds.

## signoff's table

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| sensitivity over a +-500 aF step, extracted core | at least 0.02 | 0.03444 | deg/aF | tt | 0.03444 | 0.03444 | met on the schematic |
| stretch sensitivity over a +-500 aF step, extracted core | at least 0.03 | 0.03444 | deg/aF | tt | 0.03444 | 0.03444 | met on the schematic (stretch) |
| sense lock range, K over the phase slope at the centre, every corner, 120 ns prefix | at least 28, at most 45 | 25.377 | MHz | fast tpre=1.2e-07 | 25.377 | 43.505 | missed on the schematic (stretch) |
| sensitivity over a +-500 aF step, every corner, 120 ns prefix (sensitivity names tt) | at least 0.02 | 0.0228 | deg/aF | cold tpre=1.2e-07 | 0.0228 | 0.04005 | met on the schematic (stretch) |
| detector free-running shift per attofarad (K), every corner, 120 ns prefix | no limit | 19.72 | kHz/aF | tt tpre=1.2e-07 | 17.2 | 19.72 | measured on the schematic (stretch) |

## Each value

Every value that signoff read for a row, as it wrote them (spec/values.csv of the run).

| row | where | value | unit |
|---|---|---|---|
| sensitivity | tt | 0.03444 | deg/aF |
| sensitivity_stretch | tt | 0.03444 | deg/aF |
| lock_range_corners | tt tpre=1.2e-07 | 33.645 | MHz |
| lock_range_corners | slow tpre=1.2e-07 | 39.459 | MHz |
| lock_range_corners | cold tpre=1.2e-07 | 43.505 | MHz |
| lock_range_corners | fast tpre=1.2e-07 | 25.377 | MHz |
| sensitivity_corners | tt tpre=1.2e-07 | 0.03408 | deg/aF |
| sensitivity_corners | slow tpre=1.2e-07 | 0.02646 | deg/aF |
| sensitivity_corners | cold tpre=1.2e-07 | 0.0228 | deg/aF |
| sensitivity_corners | fast tpre=1.2e-07 | 0.04005 | deg/aF |
| pull_corners | tt tpre=1.2e-07 | 19.72 | kHz/aF |
| pull_corners | slow tpre=1.2e-07 | 18.06 | kHz/aF |
| pull_corners | cold tpre=1.2e-07 | 17.2 | kHz/aF |
| pull_corners | fast tpre=1.2e-07 | 17.38 | kHz/aF |
