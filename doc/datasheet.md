# WAKELOCK-CAPTRIM datasheet

A capacitance-sensing front end in IHP SG13G2 (1.2 V sg13_lv MOS) for a lab-on-chip dielectric-sensing die.
A sensing capacitor across the CS_P/CS_N pads moves the phase at which an 8 GHz oscillator locks to an external
tone; the front end gives that phase off chip as a differential DC voltage, VPH. An on-chip search trims a
second, reference oscillator so that VPH starts at zero, at the centre of the linear range.

This is a user guide. Every figure names the run that made it: the continuous-integration run (`.ci/run`, which
runs `signoff run` on `signoff/captrim.toml` and `signoff/ilo_pair.toml`), or a record made outside CI by a make
target (its doc in `doc/` names its command and commit). "Extracted" means the run simulated Magic's extraction
of the drawn oscillator pair (ilo_pair) with the other blocks as schematics; "schematic" means a block that is
not drawn; "model" means the Verilog-A Adler pair model (`model/ilo_pair.va`) with parameters fitted to
transistor runs at the same corner.

## What it is

```
INJ_P/N  (0 deg)  -> inj_net -+   +---------------- ilo_pair (drawn) ----------------+
INJQ_P/N (90 deg) -> inj_net -+-> | detector oscillator + dummy bank (fixed)          |--> CS_P/N (sensor)
                                  | reference oscillator + trim bank (CODE, half, qtr)|
      tank inductors (off the core) +-------------------------------------------------+
both tanks -> multiplier -> 2-pole RC -> source followers -> VPH_P/N
                                     +--> preamp -> StrongARM -> search logic -> CODE[5:0], DONE
```

Two NMOS cross-coupled LC oscillators near 8.1 GHz are injection-locked to one tone: the detector at 0 deg
(INJ), the reference at 90 deg (INJQ). Inside its lock range an oscillator follows Adler's equation: it lags
its injection by phi with sin(phi) = (f_tone - f_free) / f_L, where f_L is its lock range. Added capacitance
on the detector lowers its free-running frequency by K per attofarad and so raises its lag. The multiplier
reads the detector's phase against the reference's, less the 90 deg between their tones: the residual, zero
when the two oscillators' free-running frequencies are equal. The search sets the reference's bank so that the
residual is zero before sensing.

Typical figures at tt (1.2 V, 27 C), each from the run named in the tables below:

| | Typical | Source |
|---|---|---|
| Tone | the detector's free-running frequency, 8.13 GHz at tt (8128.5 MHz in the model bench, 8136.6 MHz in the search bench's prefix); found by the tone scan | extracted, model and search benches |
| Sense lock range f_L | 29.4 MHz | extracted, model bench |
| Pull of the sensing capacitor K | 18.1 kHz/aF | extracted, model bench |
| Sensitivity | 0.034 deg/aF | extracted, sense and model benches |
| Output per attofarad at VPH | 128 uV/aF | extracted, search bench at 5 fF |
| Residual after the search | within +-2.1 deg (every corner, 0 and 5 fF) | extracted, search bench |
| Supply current | 3.9 mA | extracted, search bench |
| Search time, RST_N released to DONE | 262 ns (53 cycles of a 200 MHz clock) | RTL, search bench |

## Ports

| Port | Direction | Use |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, one supply for analog and logic; 0 to 70 C |
| INJ_P, INJ_N | input | Detector injection. 50 ohm to VSS on chip, DC-blocked inside. Drive differentially from 50 ohm sources; every bench uses 0.115 V EMF a side (57.5 mV on each pad) |
| INJQ_P, INJQ_N | input | Reference injection: the same tone, 90 deg ahead of INJ, same level |
| CS_P, CS_N | analog | The detector's tank. The sensing capacitor sits across these two pads, 0 to 5 fF of baseline |
| CLK | input | Search clock, 200 MHz |
| RST_N | input | Reset, active low, asynchronous assertion; a search runs after each release |
| VPH_P, VPH_N | output | Phase voltage, differential, from source followers. Load per side as benched: 2 pF and 1 Mohm |
| CODE[5:0] | output | Trim code found by the search |
| DONE | output | High once the search has ended; the code is held until RST_N falls |

## Modes

| Mode | When | What the front end does |
|---|---|---|
| Reset | RST_N low | Code 32 with the half and quarter cells on (32.75 steps, the setting of the detector's dummy bank), so a matched pair needs no trim; sense mode; DONE low |
| Search | from two clock edges after RST_N rises to DONE | Acquisition mode (a wider lock range) for the four coarse bits, then sense mode for three fine trials over an eight-code window and a trial of the half cell; the quarter cell is turned on last, so the search rounds to a quarter step |
| Sensing | DONE high | Sense mode; the code is held; VPH follows the sensing capacitance |

## Procedure

1. Power up with RST_N low. Apply the tone to INJ and INJQ in quadrature (INJQ 90 deg ahead).
2. Set the tone at the detector's free-running frequency in sense mode with the sensor's baseline fitted. The
   frequency moves with process, supply and temperature (8136.6 MHz at tt on the extraction; doc/tone_cases.md
   shows that on a fast die the typical tone leaves neither oscillator locked). Where it is not known, scan:
3. Tone scan. Start well below the expected frequency (300 MHz). At each tone step of at most 10 MHz (the
   narrowest span with VPH DC, 16.4 MHz at tt with 5 fF, must not be jumped), pulse RST_N low and release it,
   wait for DONE, then watch VPH: it is DC while the tone is inside the common sense lock range and beats
   outside it. Find the span of tones with VPH DC, set the tone at its centre, and search
   once more. `make tone-scan` runs this procedure on the model at every corner (doc/tone_scan.md, commit
   b1ebab6): with no baseline the span is 53 to 66 MHz wide and centred within 0.5 MHz of the detector at every
   corner, and the search at its centre ends within 1.7 deg; with 5 fF the span is 16 MHz wide at tt (tones
   above it leave VPH beating after the search), and the search at its centre still ends within 1.8 deg at every
   corner.
4. Search: release RST_N. DONE rises 262 ns later; VPH settles within 25 ns of DONE.
5. Read VPH_P - VPH_N. Its change from the value at DONE is the phase change, and the phase change over the
   sensitivity is the capacitance change. A positive change of VPH means added capacitance.
6. Search again (step 4) after a change of baseline or temperature that moves VPH more than a few degrees
   from zero, or whenever the code should be re-trimmed; the code is held otherwise.

## Output

VPH is the multiplier's filtered output through two source followers (about 0.85 V/V each).

| Figure | tt | slow | cold | fast | Source |
|---|---|---|---|---|---|
| VPH common mode at zero residual, V | 0.345 | 0.309 | 0.246 | 0.390 | schematic, pd bench |
| VPH per side over +-30 deg, V | 0.262 to 0.363 | 0.230 to 0.320 | 0.194 to 0.281 | 0.303 to 0.411 | schematic, pd bench |
| Multiplier gain at the filter, V/rad | 0.230 | 0.211 | 0.204 | 0.237 | schematic, pd bench |
| Gain at VPH, differential, V/rad | 0.197 | | | | schematic, model bench's multiplier run |
| Output per attofarad at VPH, uV/aF | 128 | | | | extracted, search bench, 5 fF |

The pd bench figures come from the pd bench of `signoff/captrim.toml` in the fresh-clone CI run of eb3cba0 (tanks from 50 ohm sources at 1.1 Vpp
differential). The differential range over +-30 deg of residual is about +-0.1 V at tt. The sign: the detector
lagging (added capacitance) makes VPH_P - VPH_N positive.

## Specification at every corner

The corners are those of the specification: tt (tt MOS, typical passives, 1.2 V, 27 C), slow (ss, 1.08 V,
70 C), cold (ss MOS, slow passives, 1.08 V, 0 C) and fast (ff, 1.32 V, 0 C). The limits are the
specification's; the status of every row is signoff's (`spec/table.md` of the same run). Rows held at fewer
corners name them in `signoff/captrim.limits.toml`; the model's rows hold tt in CI and every corner in the
linearity record. Where a cell holds several values it gives the least and the greatest: the runs at 0 and
5 fF, the 8 mismatch samples, or the mean less and plus 3 sigma of a 3-sigma row. The logic and flow rows
have no process corner and stand under tt; the flow's slack rows are its own slow and fast corners with a
5 % derate. signoff labels the rows that hold inj_net "on the schematic" because that cell is not drawn; the
pair in those runs is the extraction, as the source column says.

<!-- specification table: written by scripts/datasheet_table.py -->
Values from the `.ci/run` in a fresh clone of commit eb3cba0 (its `signoff run` of `signoff/captrim.toml`, SIGNOFF PASS, and of `signoff/ilo_pair.toml`, SIGNOFF OPEN on its three rows that hold the schematics of inj_net and beta_ref; spec/values.csv of each).

| Figure | Row | tt | slow | cold | fast | Unit | Source |
|---|---|---|---|---|---|---|---|
| Trim range above mid-code | trim_range_up | 2.49 | 2.684 | 2.704 | 2.311 | % | extracted pair (trim bench) |
| Trim range below mid-code | trim_range_down | 2.274 | 2.402 | 2.395 | 2.107 | % | extracted pair (trim bench) |
| Largest trim step, every code and offset cell | trim_step | 336.6 |  |  |  | aF | extracted pair (bank bench) |
| Coupling between the two tanks | tank_coupling | 0 |  |  |  | aF | extracted pair |
| Residual after the whole search, 0 and 5 fF | residual | -0.155 to 2.1 (2 values) | -0.121 to 0.558 (2 values) | -0.063 to 0.168 (2 values) | -0.176 to 1.759 (2 values) | deg | extracted pair, other blocks schematic |
| Residual after the whole search at tt, 0 and 5 fF | residual_tt | -0.155 to 2.1 (2 values) |  |  |  | deg | extracted pair, other blocks schematic |
| Residual under mismatch, 8 samples, 0 fF | residual_mismatch | -4.105 to 2.47 (8 values) |  |  |  | deg | extracted pair, other blocks schematic |
| Offset between the tanks before trim, mismatch (reported) | offset_before_trim | -669.7 to 535.3 (8 values) |  |  |  | ppm | extracted pair, other blocks schematic |
| Sensitivity, sense bench | sensitivity | 0.03467 |  |  |  | deg/aF | extracted pair, other blocks schematic |
| Sensitivity, sense bench (stretch row) | sensitivity_stretch | 0.03467 |  |  |  | deg/aF | extracted pair, other blocks schematic |
| Sensitivity after the search, 5 fF | main_sensitivity | 0.03404 |  |  |  | deg/aF | extracted pair, other blocks schematic |
| Output per attofarad off chip (reported) | main_output | 127.8 |  |  |  | uV/aF | extracted pair, other blocks schematic |
| Supply current | supply_current | 3.868 |  |  |  | mA | extracted pair, other blocks schematic |
| Tank swing after start-up from rest | swing |  | 739.9 |  |  | mVpp | extracted pair, other blocks schematic |
| Largest device voltage of the pair | device_voltage |  |  |  | 1.432 | V | extracted pair, other blocks schematic |
| Reference start-up ratio | bias_startup | 1 | 1 | 1 | 1 |  | schematic |
| Reference loop gain | bias_loop | 0.484 | 0.4976 | 0.4955 | 0.4743 |  | schematic |
| Comparator offset, 3 sigma of 8 samples | comp_offset | -2.197 to 2.3 (2 values) |  |  |  | mV | schematic |
| Smallest input resolved in one 5 ns cycle | comp_resolve | 100 | 200 | 200 | 100 | uV | schematic |
| Multiplier gain | pd_gain | 0.2299 | 0.2109 | 0.2041 | 0.2375 | V/rad | schematic |
| Multiplier offset, 3 sigma of 8 samples | pd_offset | -2.118 to 1.864 (2 values) |  |  |  | mV | schematic |
| Output follower gain | follower_gain | 0.8518 | 0.8458 | 0.8538 | 0.8586 | V/V | schematic |
| Model against transistors over +-500 aF | model_agreement | 0.748 |  |  |  | deg | model, fitted to the extracted pair |
| Sense lock range the model takes | model_lock_range | 29.37 |  |  |  | MHz | extracted pair (model bench) |
| Logic bench failures | logic_bench | 0 |  |  |  |  | RTL |
| Outputs unknown after reset | logic_reset | 0 |  |  |  |  | RTL |
| Slack at slow, 5 % derate | flow_slack_slow | 0.293 |  |  |  | ns | routed netlist |
| Slack at fast, 5 % derate | flow_slack_fast | 0.099 |  |  |  | ns | routed netlist |
| Routing and DRC violations | flow_violations | 0 |  |  |  |  | routed layout |
<!-- end of specification table -->

## The model

`model/ilo_pair.va` is the Adler pair in Verilog-A (OpenVAF), for system simulation and for the records too long
for CI. Inputs are voltages in readable units: `dcs` the sensing capacitance change in aF, `dtone` the tone's
offset in MHz, `dref` the reference's free-running offset in MHz (the trim code), `acq` the mode (0 sense, 1
acquisition). Outputs: `phd`, `phr` (each oscillator's lag behind its tone, rad), `res` (the residual, deg)
and `vph` (V). Each phase obeys d(phi)/dt = 2 pi (f_tone - f_free) - 2 pi f_L sin(phi); VPH follows
Kpd sin(res) through the output's time constant. It is continuous-time only.

The model bench (`model/model_bench.py`, bench `model` of `signoff/captrim.toml`) fits it at the run's corner
from steady-state transistor runs at code 32, side by side. K comes from the detector free-running at 0 and at
+500 aF, beside the reference running at code 0 about 200 MHz away; the two runs share every time, and then hold
the detector off and set the reference to code 32 or 40 for its shift per code. One locked run, with the tone at
the detector's free-running frequency, steps the detector by -500, -250, 0, +250 and +500 aF and then the tone by
+3 and -3 MHz, each change settled 32 ns (about six Adler time constants) before a 3 ns window: the phase
changes for the comparison, and f_L from the locked phase slope at the centre. Kpd and the output's time
constant come from the multiplier with its loads alone. Each pair run starts from one 30 fC pulse into each
tank, and the bias comes from 20 uA bench sources standing for beta_ref's legs.

The model bench at tt in CI (fresh-clone run of eb3cba0; `doc/linearity.md` holds the earlier form of the
bench at every corner, commit b1ebab6):

| Parameter | tt | Run |
|---|---|---|
| Detector free-running frequency f0_det, 10 to 22 ns from the start kick | 8128.5 MHz | model bench, free runs |
| Reference free-running frequency f0_ref, code 32 | 8126.7 MHz | model bench, free runs |
| K, detector's shift per attofarad | 18.14 kHz/aF | model bench, free runs at 0 and +500 aF |
| f_L, detector / reference, sense mode | 29.37 / 29.49 MHz | model bench, locked run, tone steps |
| Reference's shift per code | 5.99 MHz | model bench, free runs at code 32 and 40 |
| Kpd at VPH, differential | 0.197 V/rad | model bench, multiplier run |
| Largest difference, model against transistors, -500 to +500 aF | 0.75 deg | model bench (model_agreement, at most 1 deg) |

The model's slope at the centre is about 2 % steeper than the transistors' (0.0354 against 0.0345 deg/aF):
the transistors' locked phase responds to a capacitance step slightly less than to a tone step of the same
frequency, which the first-order Adler model does not hold. Both oscillators' free-running frequency creeps up by
about 0.3 MHz over the 100 ns after start-up (a 40 to 50 ns time constant, not traced), and the free windows are
read early. The two free runs share one start, so this cancels in K and the shift per code; the absolute
frequencies are good to a few MHz.

![Phase against capacitance, transistors and model](datasheet_phase.png)

## Noise

An estimate from .noise, not a simulation of noise in the running circuit (ngspice has no periodic noise
analysis and its devices are silent in transient): `make noise`, doc/noise.md, at tt on the extracted pair.
Within a read-out band of 1 Hz to 1 kHz the equivalent input noise is **1.06 aF rms** (634 urad of residual
phase). Most of it (1.02 aF) is flicker noise of the bias mirrors pushing the two oscillators' frequencies
apart; the multiplier and followers at VPH add 0.28 aF; the tanks' white noise, suppressed by locking within
f_L, adds 0.009 aF each. doc/noise.md gives every contribution, its formula and its assumptions; it was made
only at tt, with no mismatch.

## Curves

![The search at tt](datasheet_search.png)

The search at tt with 0 fF (`make datasheet-plots`): the multiplier output at each strobe and the setting in
steps, from RST_N's release to DONE.

![Trim frequency against code](datasheet_trim.png)

The reference's free-running frequency against code at tt: measured at codes 0, 32 and 63 by the trim bench,
and between them from the bank bench's capacitance per code.

![Start-up swing](datasheet_swing.png)

Both tanks' differential voltage from the supply ramp at tt (swing bench).

## Linearity

Phase against capacitance over the detector's whole sense lock range, from the model at each corner's fitted
parameters (`make linearity`, doc/linearity.md, commit b1ebab6): the lock range spans -1600 to +1650 aF at tt
(-1346 to +2118 aF over the corners) with the tone at the detector's free-running frequency; the phase stays
within 1 deg of the centre's straight line over +-772 aF at tt and at least +-657 aF at every corner (fast).
Over +-500 aF the model meets the transistors within 0.69 deg at tt and 0.88 deg at worst (fast).

## Residual under mismatch

Over 200 mismatch draws on the model (`make residual-draws`, doc/residual_draws.md, commit b1ebab6), each with
a multiplier offset, a comparator offset, a step error for each bank cell and a free-running offset between
the tanks (sigmas from the CI's offset rows and records, or stated assumptions, listed in that doc), the search
with the tone at the detector's frequency ends within 4.3 deg at tt and 4.2 deg at cold; mean +- 3 sigma is
-4.9 to +5.0 deg at tt, and no draw was left beating. These draws were fitted and made before the preamplifier's
pair went to 200/1 um, which slows the multiplier's filter between trials, and have not been remade, so they do
not bound the spread of the present circuit. On the transistors, the CI's 8 samples at tt end within 4.2 deg
(table above).

## Known limits of this design

Open items stand in `signoff/pending` with their reasons; each is printed by CI. For a user:

- The sense lock range at fast is 26.9 MHz in steady state, under the plan's 28 to 45 MHz window; the
  residual, sensitivity and model rows are met there all the same.
- The free-running frequency depends on how the oscillators started for some hundreds of nanoseconds after
  power-up (slow nodes of the bank and bias); set or scan the tone once the supply has settled.
- The noise figure is an estimate at tt alone (above); its largest part, bias flicker pushing the two
  oscillators apart, is not common to both oscillators in this design.
- inj_net, the multiplier, the comparator, the followers and the bias are schematics; only the oscillator pair
  with its banks is drawn and extracted.
