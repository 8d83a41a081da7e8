# Tone scan on the model

Written by `make tone-scan` (scripts/record_doc.py) from `signoff sim records/tone_scan.toml tone_scan --samples 0 -j 2 --out build/records/tone-scan`, at commit b1ebab6, on 2026-12-23. signoff sim exited 0: every row that gates was met. A stretch row is printed and gates nothing. The table is signoff's own (spec/table.md of the run), copied.

The Adler pair model with the parameters of the model bench's block runs at each corner (records/tone_scan.toml, model/tone_scan.py). From 300 MHz below the detector's free-running frequency the tone steps up by 10 MHz, and each tone gets a fresh search (reset, then the whole search, as rtl/sar_trim.sv sequences it). VPH is DC when its swing over 400 ns, from 100 ns after DONE, stays below 5 % of the multiplier gain in volts per radian, and beats otherwise. The span of tones with VPH DC ends at the first beating tone above it, and both its edges are halved down to 0.25 MHz. The tone is then set at the span's centre and searched again. Tones are given from the detector's free-running frequency with its sensing baseline, 0 and 5 fF from one fit (figures _0ff and _5ff), the 5 fF as a 5000 aF change at the fitted K.

## signoff's table

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| model, tone scan, 0 fF: lowest tone with VPH DC after a fresh search, from the detector's free-running frequency | no limit | -28.28 | MHz | tt | -32.81 | -26.88 | measured on the schematic (stretch) |
| model, tone scan, 0 fF: highest tone with VPH DC after a fresh search, from the detector's free-running frequency | no limit | 28.91 | MHz | tt | 25.94 | 32.97 | measured on the schematic (stretch) |
| model, tone scan, 0 fF: centre of the span, where the tone is set, from the detector's free-running frequency | no limit | 0.31 | MHz | tt | -0.47 | 0.31 | measured on the schematic (stretch) |
| model, tone scan, 0 fF: width of the span of tones with VPH DC after a search | no limit | 57.19 | MHz | tt | 52.81 | 65.78 | measured on the schematic (stretch) |
| model, tone scan, 0 fF: residual after the search with the tone at the span's centre | at least -10, at most 10 | -1.681 | deg | fast | -1.681 | -0.145 | met on the schematic (stretch) |
| model, tone scan, 0 fF: code after the search with the tone at the span's centre | no limit | 32 |  | tt | 32 | 32 | measured on the schematic (stretch) |
| model, tone scan, 0 fF: setting after the search at the span's centre, code with the half and quarter cells | no limit | 32.75 | LSB | tt | 32.75 | 32.75 | measured on the schematic (stretch) |
| model, tone scan, 5 fF: lowest tone with VPH DC after a fresh search, from the detector's free-running frequency | no limit | -27.19 | MHz | tt | -34.06 | -22.34 | measured on the schematic (stretch) |
| model, tone scan, 5 fF: highest tone with VPH DC after a fresh search, from the detector's free-running frequency | no limit | -10.78 | MHz | tt | -10.78 | 31.56 | measured on the schematic (stretch) |
| model, tone scan, 5 fF: centre of the span, where the tone is set, from the detector's free-running frequency | no limit | -18.98 | MHz | tt | -18.98 | 2.27 | measured on the schematic (stretch) |
| model, tone scan, 5 fF: width of the span of tones with VPH DC after a search | no limit | 16.41 | MHz | tt | 16.41 | 65.62 | measured on the schematic (stretch) |
| model, tone scan, 5 fF: residual after the search with the tone at the span's centre | at least -10, at most 10 | -1.806 | deg | fast | -1.806 | 0.182 | met on the schematic (stretch) |
| model, tone scan, 5 fF: code after the search with the tone at the span's centre | no limit | 47 |  | tt | 46 | 49 | measured on the schematic (stretch) |
| model, tone scan, 5 fF: setting after the search at the span's centre, code with the half and quarter cells | no limit | 47.75 | LSB | tt | 46.25 | 49.75 | measured on the schematic (stretch) |

## Each value

Every value that signoff read for a row, as it wrote them (spec/values.csv of the run).

| row | where | value | unit |
|---|---|---|---|
| scan_span_low_0ff | tt | -28.28 | MHz |
| scan_span_low_0ff | slow | -32.34 | MHz |
| scan_span_low_0ff | cold | -32.81 | MHz |
| scan_span_low_0ff | fast | -26.88 | MHz |
| scan_span_high_0ff | tt | 28.91 | MHz |
| scan_span_high_0ff | slow | 32.81 | MHz |
| scan_span_high_0ff | cold | 32.97 | MHz |
| scan_span_high_0ff | fast | 25.94 | MHz |
| scan_span_centre_0ff | tt | 0.31 | MHz |
| scan_span_centre_0ff | slow | 0.23 | MHz |
| scan_span_centre_0ff | cold | 0.08 | MHz |
| scan_span_centre_0ff | fast | -0.47 | MHz |
| scan_span_width_0ff | tt | 57.19 | MHz |
| scan_span_width_0ff | slow | 65.16 | MHz |
| scan_span_width_0ff | cold | 65.78 | MHz |
| scan_span_width_0ff | fast | 52.81 | MHz |
| scan_residual_0ff | tt | -0.182 | deg |
| scan_residual_0ff | slow | -0.146 | deg |
| scan_residual_0ff | cold | -0.145 | deg |
| scan_residual_0ff | fast | -1.681 | deg |
| scan_code_0ff | tt | 32.0 |  |
| scan_code_0ff | slow | 32.0 |  |
| scan_code_0ff | cold | 32.0 |  |
| scan_code_0ff | fast | 32.0 |  |
| scan_trim_0ff | tt | 32.75 | LSB |
| scan_trim_0ff | slow | 32.75 | LSB |
| scan_trim_0ff | cold | 32.75 | LSB |
| scan_trim_0ff | fast | 32.75 | LSB |
| scan_span_low_5ff | tt | -27.19 | MHz |
| scan_span_low_5ff | slow | -33.75 | MHz |
| scan_span_low_5ff | cold | -34.06 | MHz |
| scan_span_low_5ff | fast | -22.34 | MHz |
| scan_span_high_5ff | tt | -10.78 | MHz |
| scan_span_high_5ff | slow | 31.56 | MHz |
| scan_span_high_5ff | cold | 31.56 | MHz |
| scan_span_high_5ff | fast | 26.88 | MHz |
| scan_span_centre_5ff | tt | -18.98 | MHz |
| scan_span_centre_5ff | slow | -1.09 | MHz |
| scan_span_centre_5ff | cold | -1.25 | MHz |
| scan_span_centre_5ff | fast | 2.27 | MHz |
| scan_span_width_5ff | tt | 16.41 | MHz |
| scan_span_width_5ff | slow | 65.31 | MHz |
| scan_span_width_5ff | cold | 65.62 | MHz |
| scan_span_width_5ff | fast | 49.22 | MHz |
| scan_residual_5ff | tt | 0.182 | deg |
| scan_residual_5ff | slow | -0.37 | deg |
| scan_residual_5ff | cold | -0.591 | deg |
| scan_residual_5ff | fast | -1.806 | deg |
| scan_code_5ff | tt | 47.0 |  |
| scan_code_5ff | slow | 46.0 |  |
| scan_code_5ff | cold | 46.0 |  |
| scan_code_5ff | fast | 49.0 |  |
| scan_trim_5ff | tt | 47.75 | LSB |
| scan_trim_5ff | slow | 46.25 | LSB |
| scan_trim_5ff | cold | 46.25 | LSB |
| scan_trim_5ff | fast | 49.75 | LSB |
