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

The oscillator pair with both banks (ilo_pair) is drawn and extracted; every other analog block is still a
schematic of transistors, and the search logic runs in co-simulation. Every part of the specification is built.
In the fresh-clone CI run of eb3cba0, which made the figures quoted here (492.0 CPU minutes and 71.0 minutes wall
on 8 cores; the last, of the docs-only 33af705, repeated them in 243.8 and 36.4 on another machine, still over
the 200 and 30 aimed at, and on 2 cores about 122 minutes against CI's 120; `doc/run_times.md`) `signoff run signoff/captrim.toml` ends SIGNOFF PASS, with all 25 spec items, the lock check and the three planted faults passed; `signoff run signoff/ilo_pair.toml` ends
SIGNOFF OPEN, so the IP as a whole is not signed off. Its three open rows and four project items (the lock range
at fast; the run cost of a search, about 10 CPU minutes at slow against 5; the model bench's 20 uA bias sources;
the comparator bench's source network) stand in `signoff/pending` with their reasons.

![ilo_pair layout](doc/ilo_pair_layout.png)

The drawn core (`make layout`, 83.8 x 265.4 um): the trim bank (left) and the detector's dummy bank, its mirror
image, above the two oscillator cores (`doc/osc_core_layout.png`). Each bit of more than one unit is two blocks
placed symmetrically about its column's centre, with a grounded strip between blocks and a dummy row at each end
(`doc/floorplan.md`). `layout/osc_core.py` and `layout/cap_bank.py` place the kit's PCells at the sizes of the
xschem netlists, and `layout/ilo_pair.py` places the blocks and wires the level above. Every bench simulates
Magic's extraction of it (capacitance only) with each device's fingers joined, each group of parallel MIM units
joined and couplings under 3 % of a net moved to ground (`layout/merge_fingers.py`).

Every figure below comes from the `signoff run signoff/captrim.toml` and `signoff run signoff/ilo_pair.toml`
that `.ci/run` made in a fresh clone of commit eb3cba0, unless its row
names a record made outside CI; the datasheet
(`doc/datasheet.md`) gives every row at every corner from the same run.
"Extracted" means the run held the extracted ilo_pair, with the other blocks as schematics; "schematic" means a
block that is not drawn. "Worst" is the worst value over the corners and samples that the row names.

| Figure | Worst | Limit | Corners | Source |
|---|---|---|---|---|
| ilo_pair DRC (kit's KLayout deck) / LVS (Magic and netgen) | 0 errors / matched | 0 / match | none | layout |
| Trim range above / below mid-code (`signoff/ilo_pair.toml`) | 2.31 / 2.11 % | at least 2 % | every corner (worst at fast) | extracted; open while inj_net and beta_ref are undrawn |
| Differential coupling between the two tanks | 0 aF | within +-20 aF | tt | extracted; open while inj_net and beta_ref are undrawn |
| Largest trim step, every code and both offset cells | 336.6 aF (DNL 8.5 aF) | at most 350 aF | tt | extracted |
| Residual after the whole search, 0 and 5 fF (`search.residual_deg`) | 2.10 deg (tt, 5 fF) | within +-10 deg | tt, slow, cold, fast | extracted |
| Residual under mismatch, 8 samples at 0 fF | -4.11 deg | within +-10 deg | tt | extracted |
| Offset before trim under mismatch (reported) | -670 to 535 ppm | none | tt | extracted |
| Sensitivity, sense bench (`sense.sens_deg_per_af`) | 0.0347 deg/aF | at least 0.02 (stretch 0.03) | tt | extracted |
| Sensitivity after the search at 5 fF | 0.0340 deg/aF | at least 0.02 | tt | extracted |
| Output per attofarad off chip (reported) | 128 uV/aF | none | tt | extracted |
| Supply current | 3.87 mA | at most 8 mA | tt | extracted |
| Tank swing after start-up from rest | 740 mVpp | at least 300 mVpp | slow | extracted |
| Device voltage (drain-source, gate-source, gate-drain), code stepped in both modes | 1.432 V | at most 1.5 V | fast | extracted |
| Reference start-up ratio / loop gain | 1.000 / 0.498 | 0.95 to 1.05 / at most 0.9 | every corner | schematic |
| Comparator offset, 3 sigma of 8 samples | 2.30 mV | at most 2.5 mV | tt | schematic |
| Smallest input resolved in one 5 ns cycle | 200 uV | at most 500 uV | every corner | schematic |
| Multiplier gain | 0.204 V/rad | at least 0.2 V/rad | every corner (worst cold) | schematic |
| Multiplier offset, 3 sigma of 8 samples | -2.12 to +1.86 mV | at most 2.5 mV | tt | schematic |
| Output follower gain, multiplier output to VPH over +-30 deg | 0.846 | at least 0.8 | every corner (worst slow) | schematic |
| Model against transistors, phase over -500 to +500 aF | 0.75 deg | at most 1 deg | tt (0.88 at fast, `doc/linearity.md`) | model, fitted to the extracted pair |
| Sense lock range the model takes, locked phase slope at the centre | 29.4 MHz | 28 to 45 MHz (project row) | tt (26.9 at fast, `doc/linearity.md`) | extracted pair, model bench |
| Logic bench failures / unknown outputs after reset | 0 / 0 | 0 / 0 | none | RTL |
| Slack at slow / fast at 200 MHz, 5 % derate | 0.293 / 0.099 ns | at least 0 | flow corners | routed netlist |
| Routing and DRC violations | 0 | 0 | none | routed layout |

The three rows of `signoff/ilo_pair.toml` stand open: that configuration lists inj_net, which its trim bench holds
for the injection gates' bias, and beta_ref, from which that bench takes the pair's bias as the top does, as
schematic cells with no layout (the plan keeps both outside the drawn core), so signoff holds each row to their
schematics; the figures above are the extracted ilo_pair's. The planted layout fault
(one trim unit wired to the detector's tank, `tests/faults/layout_unit_on_detector.patch`) is caught by LVS, and
the three planted faults of `signoff/captrim.toml` by their rows: the reference's start-up device on the wrong
node (`bias_startup`), the search keeping a bit on the wrong comparator sense (`logic_bench`), and inj_net's
sense coupling cmim typed 2 um (`model_lock_range`: the model's f_L falls to 21.2 MHz at tt).

The search ends with DONE 262 ns after RST_N is released in every run. At 0 fF it ends within 0.01 LSB of a
matched pair measured free-running after the search (`code_error_lsb`) at every corner; at 5 fF within 0.09 LSB.
The sense bench gives a sensitivity of 0.0347 deg/aF at tt at code 35. The multiplier's output common mode still
settles through its 100 kohm loads in about 100 ns after power-up, during the search's prefix.

On the extraction each tank node holds 57.8 fF of wire, 16 fF of it in the oscillator core; `netlist/ind_diff.spice`
adds 18 fF a side for the inductor's own capacitance and its leads, an estimate. Each bit's switch node reads about
40 % above the floorplan's estimate, and each tank line couples about 40 % less to the plates under it, which is why
Cu and Cx were refitted on the extraction (`doc/failures.md`); the trim bench prints both figures for every bit.

The records outside CI were remade on the extraction before its small couplings were moved to ground (every
search and sense figure moved less than 0.1 % with that, `doc/run_times.md`). The corner crossings (`doc/crossings.md`, commit cf08ef0)
meet every binding row at the three crossed corners that the record adds; there the largest step reaches 373 aF
with slow capacitors on fast MOS (the row names tt, where it is 337 aF). The sense bench's lock range
(`doc/lock_range.md`, 8872bbf, 120 ns prefix) is 33.6 MHz at tt, 39.5 at slow, 43.5 at cold and 25.4 at fast, so
the fast corner falls below the plan's 28 to 45 MHz window (`signoff/pending`); those figures come from the sense
bench's K taken across its step, not from steady-state runs. The 8 mismatch samples of CI's tt run at slow and
fast (`doc/mismatch_corners.md`, cd377b9) all end within 4.1 deg (worst -4.03 deg, slow). With the tone 10 MHz
above or below the detector at tt the search still ends at code 32 (residual -0.19 and -0.13 deg); with the tone
at the tt detector's frequency (8136.6 MHz) on a fast die neither oscillator locks and the search ends at code 59
(`doc/tone_cases.md`, f5de3a7), which is why the user's tone scan runs a fresh search at each tone step.
The 30-sample spread of the residual (`doc/mismatch_spread.md`, f174acf) was recorded on the schematics before
the core was drawn and has not been remade: -5.43 to +5.25 deg at tt and -4.59 to +4.97 deg at cold.

The records on the Verilog-A model (`model/ilo_pair.va`), each fitted at its corner by the model bench's block
runs on the extracted pair, were made at commit b1ebab6. The model meets the transistors within 0.69 deg at tt
and 0.88 deg at worst (fast); the steady-state sense lock range is 29.4 MHz at tt, 33.7 at slow, 34.1 at cold and
26.9 at fast, so fast stays under the plan's window (`doc/linearity.md`). The user's tone scan from 300 MHz
below the detector, a fresh search every 10 MHz, finds the span where VPH is DC at every corner and, with the
tone at its centre, the search ends within 1.7 deg at 0 fF and 1.8 deg at 5 fF (`doc/tone_scan.md`). Over 200
mismatch draws the residual's mean +- 3 sigma is -4.9 to +5.0 deg at tt and the worst draw 4.3 deg
(`doc/residual_draws.md`). These draws were fitted and made before the preamplifier's pair went to 200/1 um,
which slows the multiplier's filter between trials, and have not been remade, so they do not bound the spread
of the present circuit. The noise, an estimate from .noise at tt, is 1.06 aF rms in a 1 Hz to 1 kHz band,
mostly bias flicker pushing the two oscillators apart (`doc/noise.md`).

The datasheet, written as a user guide with its curves, is `doc/datasheet.md`. The whole `.ci/run` and its run
times, with each group's CPU against its allocation, are in `doc/run_times.md`.

## Use

You need the IHP SG13G2 PDK under `PDK_ROOT` (default `/opt/pdk`), xschem, KLayout, Magic and netgen (for `signoff`'s
checks), ngspice 45 with XSPICE, d_cosim and OSDI, OpenVAF (for the Verilog-A model), Icarus Verilog 13, OpenROAD-flow-scripts in `FLOW_HOME`, Python 3 with NumPy and pytest (Matplotlib for the plots), and `signoff`.

| Command | What it does |
|---|---|
| `make check` | The test command: builds everything from source, runs the project's tests, then `signoff run` on each configuration in `signoff/`, and prints the open items |
| `make sim` | Builds everything and runs one whole-circuit search at tt with 5 fF on the extracted core, no mismatch samples (about 10 minutes on one core); prints the residual, the code, the sensitivity, the output per attofarad and the supply current, and plots the multiplier output, the code and DONE against time (`build/sim_search.png`) |
| `make logic-bench` | The search logic's self-checking bench and reset test |
| `make flow` | The search logic through the stock OpenROAD flow at the slow and fast corners |
| `make -j2 step-compare` | The sense bench at tt with gear at 1, 2 and 4 ps and trapezoidal integration at 4 to 8 ps (`doc/run_times.md`) |
| `make run-cost` | CPU time and peak memory of each bench at tt and of the search at slow (`doc/run_times.md`) |
| `make settle-plot` | A search at slow with 5 fF and the comparator's input at each strobe (`doc/search_settling.png`) |
| `make floorplan` | The bank array's floorplan and the wire load it gives each switch node and tank line (`doc/floorplan.md`); `make cap-bank` writes those loads into the bank |
| `make layout` | Draws ilo_pair (`build/layout/ilo_pair.gds`), writes the LVS netlists and the extraction the benches simulate |
| `make layout-plot` | The layout pictures `doc/ilo_pair_layout.png` and `doc/osc_core_layout.png` |
| `make crossings` | Each block's shortest bench at four crossed corners, outside CI, through `records/crossings.toml`; copies signoff's table into `doc/crossings.md` (about 10 minutes on 8 cores) |
| `make mismatch-corners` | The search with the 8 mismatch samples of the CI's tt run at slow and fast, 0 fF, outside CI, through `records/mismatch_corners.toml` (`doc/mismatch_corners.md`, about 20 minutes on 8 cores); cold's are the first 8 of `make mismatch-spread` |
| `make mismatch-spread` | The search with 30 mismatch samples at tt and at cold, 0 fF: mean and 3 sigma of the residual, outside CI, through `records/mismatch_spread.toml` (`doc/mismatch_spread.md`, about 65 minutes on 8 cores) |
| `make tone-cases` | Searches with the tone 10 MHz off at tt and with the typical tone at fast, outside CI, through `records/tone_cases.toml` (`doc/tone_cases.md`, about 15 minutes on 8 cores) |
| `make lock-range` | The sense bench at every corner with a 120 ns prefix: lock range and sensitivity, outside CI, through `records/lock_range.toml` (`doc/lock_range.md`, about 6 minutes on 8 cores) |
| `make linearity` | The model bench at every corner: the model against the transistors, the lock range it takes, and phase over the whole lock range from the model, outside CI, through `records/linearity.toml` (`doc/linearity.md`) |
| `make tone-scan` | The user's tone scan on the model at every corner, 0 and 5 fF, outside CI, through `records/tone_scan.toml` (`doc/tone_scan.md`) |
| `make residual-draws` | The residual over 200 mismatch draws on the model at tt and cold, outside CI, through `records/residual_draws.toml` (`doc/residual_draws.md`) |
| `make noise` | The noise estimate from .noise at tt, outside CI, through `records/noise.toml` (`doc/noise.md`, about 3 minutes) |
| `make datasheet-plots` | The datasheet's curves at tt from bench runs: the search, the trim frequency against code, the start-up swing (`doc/datasheet_*.png`); `make datasheet-phase` adds phase against capacitance, transistors and model |

`signoff` is the sign-off tool this project needs. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Files

| Folder | Content |
|---|---|
| xschem/ | Leaf cells |
| layout/ | KLayout scripts of the drawn core: the oscillator core, the trim bank and ilo_pair placing them; the bank's floorplan and schematic generator, and the extraction's joiner (fingers, MIM units, small couplings) |
| netlist/ | Hand-written levels above them: `ind_diff`, `ilo_pair`, `captrim`, and the logic's co-simulation view |
| rtl/, tb/, flow/ | Search logic, its benches and its flow |
| benches/ | ngspice decks, one per figure group; their waveform measurement, post scripts, start-up kicks, the search's settling plot and the noise estimate |
| model/ | The Verilog-A Adler pair model (`ilo_pair.va`, OpenVAF), its equations and fit, the model bench, and the model's search, tone scan and draws |
| scripts/ | The datasheet's plots and table, the benches' run costs, each CI group's run time (`run_groups.py`), and the writer that copies a record's table into its doc |
| records/ | Record configurations for `signoff sim` outside CI: crossed corners and stretch rows |
| signoff/ | Configurations (the whole circuit, and the drawn core), the locked limits and the pending list |
| tests/ | Tests of the measurement, post, kick, floorplan, extraction-joiner, model, datasheet, noise and record-doc scripts, with their cases; planted faults (`tests/faults/`) |
| doc/ | The datasheet and its curves, design review, design failures, run times, the floorplan, the noise estimate and the records made outside CI |
