# WAKELOCK-CAPTRIM

WAKELOCK-CAPTRIM is a capacitance-sensing front end for a lab-on-chip dielectric-sensing die in IHP SG13G2,
built from 1.2 V sg13_lv MOS. Two NMOS cross-coupled LC oscillators near 8 GHz are injection-locked to one tone,
the detector at 0 deg and the reference at 90 deg. A sensing capacitor on the detector tank moves its locking
phase, and a Gilbert-cell multiplier turns that phase into a DC voltage, filtered and driven off chip. An on-chip
successive-approximation search (SystemVerilog) sets a 6-bit switched-cmim bank on the reference until a
StrongARM comparator sees zero, so the sensor starts at the centre of its linear Adler range.

```
INJ_P/N  (0 deg)  -> inj_net -+   +---------------- ilo_pair (core) ----------------+
INJQ_P/N (90 deg) -> inj_net -+-> | osc_core D + cap_bank dummy (code 32, half on)  |--> CS_P/N
                                  | osc_core R + cap_bank trim (CODE, HALF)         |--> reference tank
      ind_diff D, R (lumped) ---> +-------------------------------------------------+
both tanks -> gilbert_pd -> 2-pole RC -> sf_out x2 -> VPH_P/N
                                    +--> preamp -> strongarm + SR latch -> cmp
CLK, RST_N -> sar_trim (RTL) -> CODE[5:0], HALF, ACQ, STROBE, DONE      beta_ref -> every block
```

## Status

The design is a first cut and is not signed off. The search logic, its co-simulation view, its
self-checking bench, its reset test and its OpenROAD flow are complete. The oscillator pair and the multiplier
exist as schematics, and the preamplifier, comparator, output followers and current reference are not drawn
yet, so the whole-circuit benches cannot run. Every row not met stands in `signoff/pending` with its reason.

| Figure | Value | Limit | Source | Run |
|---|---|---|---|---|
| logic.failures | 0 | at most 0 | RTL | `signoff sim signoff/captrim.toml logic --corner tt` |
| logic.unknown_outputs | 0 | at most 0 | RTL | same run |
| flow.slack_slow_ns | 0.370 | at least 0 | routed netlist | `make flow` |
| flow.slack_fast_ns | 0.097 | at least 0 | routed netlist | `make flow` |
| flow.violations | 0 | at most 0 | routed layout | `make flow` |

Every analog row of the specification is still open; see `signoff/pending`.

## Use

You need the IHP SG13G2 PDK under `PDK_ROOT` (default `/opt/pdk`), xschem, ngspice 45 with XSPICE and
d_cosim, Icarus Verilog 13, OpenROAD-flow-scripts in `FLOW_HOME`, Python 3 with NumPy and pytest, and `signoff`.

| Command | What it does |
|---|---|
| `make sim` | Netlists the cells, compiles the RTL and runs the whole-circuit search at the typical corner |
| `make check` | The test command: builds everything from source, runs the project's tests, then `signoff run` on each configuration in `signoff/`, and prints the open items |
| `make logic-bench` | The search logic's self-checking bench and reset test |
| `make flow` | The search logic through the stock OpenROAD flow at the slow and fast corners |

`signoff` is the sign-off tool this project needs. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Files

| Folder | Content |
|---|---|
| xschem/ | Leaf cells |
| netlist/ | Hand-written levels above them: `ind_diff`, `ilo_pair`, `captrim`, and the logic's co-simulation view |
| rtl/, tb/, flow/ | Search logic, its benches and its flow |
| benches/ | ngspice decks, one per figure group |
| scripts/ | Waveform measurement and the benches' post-processing |
| signoff/ | Configuration, the locked limits and the pending list |
| tests/ | Tests of the measurement module, with their cases |
| doc/ | Design review, design failures and run times |
