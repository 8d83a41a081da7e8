# The model at every corner: agreement, lock range and linearity

Written by `make linearity` (scripts/record_doc.py) from `signoff sim records/linearity.toml model --samples 0 -j 2 --out build/records/linearity`, at commit b1ebab6, on 2026-12-23. signoff sim exited 0: every row that gates was met. A stretch row is printed and gates nothing. The table is signoff's own (spec/table.md of the run), copied.

The model bench (model/model_bench.py) at every corner (records/linearity.toml): its block runs on the extracted pair, the Adler model fitted to them, the model against the transistors over -500 to +500 aF, and the model alone over the detector's whole sense lock range with the tone at the detector's free-running frequency (phase_edge_* at 98 % of the way to each edge). linear_half_span_af is the half-span about the centre within which the phase stays within 1 deg of the centre's straight line.

## signoff's table

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| model against transistors, phase against capacitance change over +-500 aF | at most 1 | 0.692 | deg | tt | 0.692 | 0.692 | met on the schematic |
| detector's sense lock range that the model takes, from the locked phase slope at the centre, steady state at code 32 | at least 28, at most 45 | 29.447 | MHz | tt | 29.447 | 29.447 | met on the schematic |
| model against transistors, phase against capacitance change over +-500 aF, every corner | at most 1 | 0.88 | deg | fast | 0.428 | 0.88 | met on the schematic (stretch) |
| detector's sense lock range from the locked phase slope at the centre, steady state, every corner | at least 28, at most 45 | 26.863 | MHz | fast | 26.863 | 34.076 | missed on the schematic (stretch) |
| detector's free-running shift per attofarad, steady state, reference held off | no limit | 18.127 | kHz/aF | tt | 16.429 | 19.875 | measured on the schematic (stretch) |
| transistors' locked phase change over -500 to +500 aF at the centre tone, code 32 | at least 0.02 | 0.02721 | deg/aF | cold | 0.02721 | 0.04221 | met on the schematic (stretch) |
| model: capacitance change at the detector's lower lock edge, tone at its free-running frequency | no limit | -1599.7 | aF | tt | -2030.7 | -1345.9 | measured on the schematic (stretch) |
| model: capacitance change at the detector's upper lock edge | no limit | 1649.2 | aF | tt | 1357.3 | 2117.5 | measured on the schematic (stretch) |
| model: half-span about the centre over which phase stays within 1 deg of the centre's straight line | at least 500 | 656.6 | aF | fast | 656.6 | 972.9 | met on the schematic (stretch) |
| model: phase change at 98 % of the way to the lower lock edge | no limit | -77.17 | deg | tt | -77.61 | -76.87 | measured on the schematic (stretch) |
| model: phase change at 98 % of the way to the upper lock edge | no limit | 79.22 | deg | tt | 78.52 | 79.79 | measured on the schematic (stretch) |

## Each value

Every value that signoff read for a row, as it wrote them (spec/values.csv of the run).

| row | where | value | unit |
|---|---|---|---|
| model_agreement | tt | 0.692 | deg |
| model_lock_range | tt | 29.447 | MHz |
| model_agreement_corners | tt | 0.692 | deg |
| model_agreement_corners | slow | 0.536 | deg |
| model_agreement_corners | cold | 0.428 | deg |
| model_agreement_corners | fast | 0.88 | deg |
| model_lock_range_corners | tt | 29.447 | MHz |
| model_lock_range_corners | slow | 33.744 | MHz |
| model_lock_range_corners | cold | 34.076 | MHz |
| model_lock_range_corners | fast | 26.863 | MHz |
| model_pull | tt | 18.127 | kHz/aF |
| model_pull | slow | 16.487 | kHz/aF |
| model_pull | cold | 16.429 | kHz/aF |
| model_pull | fast | 19.875 | kHz/aF |
| model_sensitivity | tt | 0.03451 | deg/aF |
| model_sensitivity | slow | 0.02744 | deg/aF |
| model_sensitivity | cold | 0.02721 | deg/aF |
| model_sensitivity | fast | 0.04221 | deg/aF |
| lock_span_low | tt | -1599.7 | aF |
| lock_span_low | slow | -1997.6 | aF |
| lock_span_low | cold | -2030.7 | aF |
| lock_span_low | fast | -1345.9 | aF |
| lock_span_high | tt | 1649.2 | aF |
| lock_span_high | slow | 2095.7 | aF |
| lock_span_high | cold | 2117.5 | aF |
| lock_span_high | fast | 1357.3 | aF |
| linear_span | tt | 771.2 | aF |
| linear_span | slow | 953.8 | aF |
| linear_span | cold | 972.9 | aF |
| linear_span | fast | 656.6 | aF |
| edge_phase_low | tt | -77.17 | deg |
| edge_phase_low | slow | -76.87 | deg |
| edge_phase_low | cold | -77.06 | deg |
| edge_phase_low | fast | -77.61 | deg |
| edge_phase_high | tt | 79.22 | deg |
| edge_phase_high | slow | 79.79 | deg |
| edge_phase_high | cold | 79.62 | deg |
| edge_phase_high | fast | 78.52 | deg |
