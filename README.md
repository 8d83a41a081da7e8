# WAKELOCK-CAPTRIM

WAKELOCK-CAPTRIM is a capacitance-sensing front end for a lab-on-chip dielectric-sensing die in IHP SG13G2,
built from 1.2 V sg13_lv MOS. Two NMOS cross-coupled LC oscillators near 8 GHz are injection-locked to one tone,
the detector at 0 deg and the reference at 90 deg. A sensing capacitor on the detector tank moves its locking
phase, and a Gilbert-cell multiplier turns that phase into a DC voltage, filtered and driven off chip. An on-chip
successive-approximation search (SystemVerilog) sets a 6-bit switched-cmim bank on the reference until a
StrongARM comparator sees zero, so the sensor starts at the centre of its linear Adler range.

```
INJ_P/N  (0 deg)  -> inj_net -+   +---------------- ilo_pair (core) ----------------+
INJQ_P/N (90 deg) -> inj_net -+-> | osc_core D + cap_bank dummy (32, half, quarter) |--> CS_P/N
                                  | osc_core R + cap_bank trim (CODE, HALF, QUARTER)|--> reference tank
      ind_diff D, R (lumped) ---> +-------------------------------------------------+
both tanks -> gilbert_pd -> 2-pole RC -> sf_out x2 -> VPH_P/N
                                    +--> preamp -> strongarm + SR latch -> cmp
CLK, RST_N -> sar_trim (RTL) -> CODE[5:0], HALF, QUARTER, ACQ, STROBE, DONE      beta_ref -> every block
```

## Operation

After RST_N is released, the search switches both oscillators into acquisition mode, decides the four coarse
bits, returns to sense mode, runs three fine comparisons over an eight-code window and a fourth on the half-LSB
cell, then turns the quarter-LSB cell on. The quarter cell is off during the search and on after it, so the
search rounds to a quarter of a step rather than truncating to a half. DONE then rises 262 ns (53 cycles of the
200 MHz clock) after the release, and the setting is held until RST_N falls again. In reset, and in the
detector's dummy bank, the setting is code 32 with both offset cells on (32.75 steps), so a matched pair needs
no trim. The output settles within 25 ns of DONE. You set the injection tone at the detector's free-running
frequency, or scan it after a search and centre it where VPH is DC, then search again.

The injection level is 0.115 V EMF from each 50 ohm source (57.5 mV on each pad), in quadrature between
INJ and INJQ. Every bench uses that level (`benches/injection.inc`).

## Status

The whole circuit is a first cut on schematics, with every analog block as transistors and the search logic in
co-simulation. It is not signed off. Every row not met, and every part of the specification not built yet,
stands in `signoff/pending` with its reason.

Every figure below comes from the `signoff run signoff/captrim.toml` that `.ci/run` made in a fresh clone of
commit 0b97803 (schematics: transistors, with estimated wire loads and no layout), unless its row names a record
made outside CI. "Worst" is the worst value over the corners and samples that the row names.

| Figure | Worst | Limit | Corners | Source |
|---|---|---|---|---|
| Residual after the whole search, 0 and 5 fF (`search.residual_deg`) | -2.47 deg (fast, 5 fF) | within +-10 deg | tt, slow, cold, fast | schematic |
| Residual under mismatch, 8 samples at 0 fF | 2.58 deg | within +-10 deg | tt | schematic |
| The same samples at slow and fast, outside CI (`doc/mismatch_corners.md`) | -2.97 deg (fast) | within +-10 deg | slow, fast | schematic |
| Mean and 3 sigma of the residual over 30 samples, outside CI (`doc/mismatch_spread.md`) | tt: -5.43 to +5.25 deg (mean -0.09); cold: -4.59 to +4.97 deg (mean +0.19) | aim: within +-10 deg | tt, cold | schematic |
| Offset before trim under mismatch (reported) | -611 to 403 ppm | none | tt | schematic |
| Sensitivity, sense bench (`sense.sens_deg_per_af`) | 0.0343 deg/aF | at least 0.02 (stretch 0.03) | tt | schematic, not yet extracted |
| Sensitivity after the search at 5 fF | 0.0336 deg/aF | at least 0.02 | tt | schematic |
| Output per attofarad off chip (reported) | 129 uV/aF | none | tt | schematic |
| Sense lock range, outside CI (`doc/lock_range.md`, 120 ns prefix) | 26.8 to 44.3 MHz (fast below the plan's 28 MHz) | plan: 28 to 45 MHz | tt, slow, cold, fast | schematic |
| Supply current | 3.89 mA | at most 8 mA | tt | schematic |
| Tank swing after start-up from rest | 730 mVpp | at least 300 mVpp | slow | schematic |
| Trim range above / below mid-code | 2.37 / 2.15 % | at least 2 % | every corner (worst at fast) | schematic |
| Largest trim step | 329 aF | at most 350 aF | tt | schematic, with the floorplan's wire loads |
| Reference start-up ratio / loop gain | 1.000 / 0.498 | 0.95 to 1.05 / at most 0.9 | every corner | schematic |
| Device voltage (drain-source, gate-source, gate-drain), code stepped in both modes | 1.463 V | at most 1.5 V | fast | schematic |
| Comparator offset, 3 sigma of 8 samples | 2.36 mV | at most 2.5 mV | tt | schematic |
| Smallest input resolved in one 5 ns cycle | 200 uV | at most 500 uV | every corner | schematic |
| Multiplier gain | 0.206 V/rad | at least 0.2 V/rad | every corner (worst cold) | schematic |
| Multiplier offset, 3 sigma of 8 samples | -2.09 to +1.84 mV | at most 2.5 mV | tt | schematic |
| Output follower gain, multiplier output to VPH over +-30 deg | 0.849 | at least 0.8 | every corner (worst slow) | schematic |
| Model against transistors | not built | at most 1 deg | tt | model, **not built** |
| Logic bench failures / unknown outputs after reset | 0 / 0 | 0 / 0 | none | RTL |
| Slack at slow / fast at 200 MHz, 5 % derate | 0.293 / 0.099 ns | at least 0 | flow corners | routed netlist |
| Routing and DRC violations | 0 | 0 | none | routed layout |

The search ends with DONE 262 ns after RST_N is released in every run. At 0 fF it ends at code 32 with both offset
cells on (32.75 steps) at every corner, within 0.01 LSB of a matched pair measured free-running after the search
(`code_error_lsb`). At 5 fF it ends at 48.25 steps at tt, 46.25 at slow, 46.75 at cold and 50.25 at fast, within
0.20 LSB. The bench also prints a null estimated from the prefix (`null_code`), taking its step per code between the
prefix and the window after the search; at 5 fF that estimate sits 1.2 LSB below the setting at tt (47.04), more
than the error measured after the search, and the cause was not traced. The multiplier's output common mode
settles through its 100 kohm loads in about 100 ns after power-up, so it is still moving during the prefix,
which ends 64 ns after the supply ramp.

The sense bench gives a sensitivity of 0.0343 deg/aF at tt and a lock range of 36.3 MHz from the phase slope at the
centre, with K = 21.4 kHz/aF. That K comes from the detector's shift across the +500 aF step 10 ns after the prefix,
while the bias and the multiplier's common mode still settle, and it is not the pair's steady-state K (19.0 kHz/aF
in a probe run of the pair alone, which gives f_L = 28.5 MHz). The model's fit will take K and f_L from steady-state
runs.

The bank's wire loads come from a floorplan of the array (`doc/floorplan.md`). The corner crossings (`doc/crossings.md`) meet every
binding row at the three crossed corners that the record adds; there the largest step reaches 369 aF with slow
capacitors on fast MOS (the row names tt, where it is 329 aF), and the comparator resolves 200 uV or better at
every corner. The sense bench's lock range (`doc/lock_range.md`, 120 ns prefix) is 33.8 MHz at tt, 39.0 at slow,
44.3 at cold and 26.8 at fast, so the fast corner falls below the plan's 28 to 45 MHz window; those figures come
from the sense bench's K taken across its step, not from steady-state runs. With the tone 10 MHz above or below the detector at tt the search
still ends at code 32 (residual -0.02 and +0.004 deg). With the tone at 8155.3 MHz on a fast die (the tt
detector's frequency before the quarter cell and the passive mixers; it is now 8133.0 MHz) neither oscillator
locks and the search ends at code 5 (`doc/tone_cases.md`), which is why the tone scan (not built yet) runs a fresh
search at each tone step.

The whole `.ci/run` took 33.9 minutes on 8 cores with the 30-sample record running five searches at a time beside it
(its spec group 2019 s), and 21.7 minutes alone in a fresh clone of commit e370b81 (spec group 1288 s); one search at slow with 5 fF costs more than the plan's 5 CPU
minutes (`doc/run_times.md`).

## Use

You need the IHP SG13G2 PDK under `PDK_ROOT` (default `/opt/pdk`), xschem, ngspice 45 with XSPICE and
d_cosim, Icarus Verilog 13, OpenROAD-flow-scripts in `FLOW_HOME`, Python 3 with NumPy and pytest (Matplotlib for the plots), and `signoff`.

| Command | What it does |
|---|---|
| `make check` | The test command: builds everything from source, runs the project's tests, then `signoff run` on each configuration in `signoff/`, and prints the open items |
| `make sim` | Netlists the cells, compiles the RTL and runs the whole-circuit search at the typical corner |
| `make logic-bench` | The search logic's self-checking bench and reset test |
| `make flow` | The search logic through the stock OpenROAD flow at the slow and fast corners |
| `make -j2 step-compare` | The sense bench at tt with gear at 1, 2 and 4 ps and trapezoidal integration at 4 to 8 ps (`doc/run_times.md`) |
| `make run-cost` | CPU time and peak memory of each bench at tt and of the search at slow (`doc/run_times.md`) |
| `make settle-plot` | A search at slow with 5 fF and the comparator's input at each strobe (`doc/search_settling.png`) |
| `make floorplan` | The bank array's floorplan and the wire load it gives each switch node and tank line (`doc/floorplan.md`); `make cap-bank` writes those loads into the bank |
| `make crossings` | Each block's shortest bench at four crossed corners, outside CI, through `records/crossings.toml`; copies signoff's table into `doc/crossings.md` (about 10 minutes on 8 cores) |
| `make mismatch-corners` | The search with the 8 mismatch samples of the CI's tt run at slow and fast, 0 fF, outside CI, through `records/mismatch_corners.toml` (`doc/mismatch_corners.md`, about 20 minutes on 8 cores); cold's are the first 8 of `make mismatch-spread` |
| `make mismatch-spread` | The search with 30 mismatch samples at tt and at cold, 0 fF: mean and 3 sigma of the residual, outside CI, through `records/mismatch_spread.toml` (`doc/mismatch_spread.md`, about 65 minutes on 8 cores) |
| `make tone-cases` | Searches with the tone 10 MHz off at tt and with the typical tone at fast, outside CI, through `records/tone_cases.toml` (`doc/tone_cases.md`, about 15 minutes on 8 cores) |
| `make lock-range` | The sense bench at every corner with a 120 ns prefix: lock range and sensitivity, outside CI, through `records/lock_range.toml` (`doc/lock_range.md`, about 6 minutes on 8 cores) |

`signoff` is the sign-off tool this project needs. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Files

| Folder | Content |
|---|---|
| xschem/ | Leaf cells |
| netlist/ | Hand-written levels above them: `ind_diff`, `ilo_pair`, `captrim`, and the logic's co-simulation view |
| rtl/, tb/, flow/ | Search logic, its benches and its flow |
| benches/ | ngspice decks, one per figure group |
| scripts/ | Waveform measurement, the benches' post-processing, the bank's floorplan and schematic generator, and the writer that copies a record's table into its doc |
| records/ | Record configurations for `signoff sim` outside CI: crossed corners and stretch rows |
| signoff/ | Configuration, the locked limits and the pending list |
| tests/ | Tests of the measurement, floorplan and record-doc scripts, with their cases; planted faults (`tests/faults/`) |
| doc/ | Design review, design failures, run times, the floorplan and the records made outside CI |
