# Run times

Every ngspice run uses one thread. CPU time is user plus system time (`/usr/bin/time`). A whole `.ci/run` must
stay within 200 CPU minutes and 30 minutes wall on 8 cores, so that a 2-core machine lands it in about 100 of
CI's 120 minutes.

## CI allocation

`make check` runs `signoff run signoff/captrim.toml -j 8` and, beside it, `signoff run signoff/ilo_pair.toml -j 1`,
and prints each one's CPU time; `.ci/run` prints the build's and the whole check's. Within a configuration,
`scripts/run_groups.py build/signoff/NAME` adds up each bench's runs, a run's time being the span from its first
file to its last. On a loaded machine those spans add to more than the CPU time (each run waits for a core part
of the time), so each group's CPU below is the configuration's CPU shared out in proportion to the spans.

| Group | Allocation (CPU min) | CI run of c88e5de (CPU min) | Runs |
|---|---|---|---|
| Searches | 145 | 147.9 | 16: 4 corners at 0 and 5 fF, 8 mismatch samples at tt |
| Model bench and its planted fault | 15 | 11.2 | the bench at tt, and again with inj_net's sense cmim at 2 um |
| Other benches, both configurations | 25 | 21.7 | trim at 4 corners in each configuration, bank, swing, vdev, bias, pd and comp (4 corners and 8 samples each), sense, logic bench, flow, the other two faults |
| Installs, build, layout, extraction, tests, DRC, LVS | 5 | 0.7 | `make all`, `make test` and the drawn core's checks |
| Configurations still to come | 5 | | inj_net and beta_ref drawn |
| Margin | 5 | | |
| Whole `.ci/run` | 200 | 181.2 | 27.3 min wall on 8 cores; captrim 10 637 CPU s, ilo_pair 194 CPU s |

The searches take more than the 80 minutes first planned (16 at 5), because one search costs about 10 CPU minutes alone
(below); the other groups were cut to make room. The searches hold 2.9 minutes over their allocation, inside the
margin. In that run the spans of the 16 searches added to 232 minutes against 10 637 CPU seconds for the whole
captrim run: the 8 cores held about 10 runs at a time (the model bench runs its blocks side by side), so a search
ran 10 to 21 minutes wall. On 2 cores the same work is about 91 minutes of CPU a core, within CI's 120.

## One search

`run_cost` asks for one extracted search at slow with 5 fF within 5 CPU minutes, run alone. Measured with
`/usr/bin/time -v signoff sim signoff/captrim.toml search --corner slow --samples 0 -j 1 --at csb=5e-15`:

| Attempt | CPU (s) | Load beside it | Result |
|---|---|---|---|
| Before: fingers joined, every other element of Magic's extraction kept (1508 capacitors, 544 MIMs) | 791 | 2 to 6 other runs | residual 0.567 deg, sensitivity 0.02636 deg/aF, 69.998 uV/aF |
| 1. The extraction as simulated: each group of parallel MIM units one MIM with the units' area and half-perimeter (544 into 114), couplings under 3 % of both nets' wire moved to ground (706 of 1332) | 673; 547 | about 8 runs; alone | residual 0.716 deg, sensitivity 0.02634 deg/aF, 69.938 uV/aF; the bank's largest step moved from 336.6 to 343.6 aF and its DNL from 8.5 to 15.6 aF |
| 1, second form: every coupling of a switch node kept (400 moved to ground) | 605 | alone | the bank as before (336.56 aF, DNL 8.47 aF); the CI run of 2ecfdc3 took 206.1 CPU minutes and 30.5 minutes wall, both over |
| 1, as kept: only couplings between two switch nodes kept beside the tanks' (656 moved to ground) | 534 | 3 other runs | the bank 336.64 aF, DNL 8.55 aF; every search and sense figure within the bounds of the step comparison (below) |
| 2. Start-up kicks that end once the oscillators run, in place of trrandom over the whole run | no gain | | 40 ns of the deck took 45.5 s with trrandom and 47.3 s without any kick: at 4 ps trapezoidal the breakpoints do not hold the step (3.9 ps on average) |
| 3. A 30 fC start kick at 5 or 10 ns, to shorten the 64 ns prefix | no gain | | the oscillators start only once the bias has come up, near 30 ns at slow, whatever the kick; the swing is full at 46 ns and the frequency settles by 54 ns at slow, 10 ns later at cold |

Where the CPU goes (ngspice `rusage everything` and `perf` on the first 20 ns of the deck): loading the devices
takes about 70 % (the PSP transistors' evaluation 50 to 55 %, its `pow`, `log` and `exp` 15 %), factoring the
matrix 10 %, the co-simulated logic 0.1 %. The 4 ps step sets the timepoints (3.9 ps on average) and each
takes 2.2 to 2.5 Newton iterations, so the cost follows the simulated time and the 353 transistors: 212 in the
pair and its banks, 60 in the logic's kit buffers, 37 in the comparator, 21 in the multiplier and 23 in the
rest. Removing the logic's buffers in a trial saved about 10 %, the multiplier 13 %, the comparator 13 %; each is
in the chip. A search at slow with 5 fF simulates 426 ns, of which the search itself (reset release to DONE) is
265 ns, so reaching 300 s needs a cheaper transistor model or fewer transistors in the chip. `run_cost` stays in
`signoff/pending` with 534 s, measured beside three other runs (the final form was not measured alone).

Comparison runs of the extraction as simulated against the extraction before (search at tt and slow with 5 fF,
sense at tt; bounds as for the maximum step below: residual within 0.5 deg, sensitivity and lock range within
2 %, swing within 5 %):

| Run | Figure | Before | After | Change |
|---|---|---|---|---|
| search, tt, 5 fF | code | 47 | 47 | +0 |
| search, tt, 5 fF | setting_lsb | 47.75 | 47.75 | +0 |
| search, tt, 5 fF | residual_deg | 2.061 | 2.057 | -0.004 deg |
| search, tt, 5 fF | sens_deg_per_af | 0.03379 | 0.03378 | -0.03 % |
| search, tt, 5 fF | vout_uv_per_af | 130.44 | 130.37 | -0.05 % |
| search, tt, 5 fF | idd_ma | 3.892 | 3.892 | +0.00 % |
| search, tt, 5 fF | f_det_mhz | 8046.9 | 8046.9 | +0.00 % |
| search, tt, 5 fF | f_ref_mhz | 8136.8 | 8136.8 | +0.00 % |
| search, tt, 5 fF | offset_pre_ppm | 11166 | 11163 | -0.03 % |
| search, tt, 5 fF | code_error_lsb | 0.1 | 0.1 | +0 |
| search, slow, 5 fF | code | 46 | 46 | +0 |
| search, slow, 5 fF | setting_lsb | 46.25 | 46.25 | +0 |
| search, slow, 5 fF | residual_deg | 0.567 | 0.565 | -0.002 deg |
| search, slow, 5 fF | sens_deg_per_af | 0.02636 | 0.02635 | -0.04 % |
| search, slow, 5 fF | vout_uv_per_af | 69.998 | 69.933 | -0.09 % |
| search, slow, 5 fF | idd_ma | 3.304 | 3.304 | +0.00 % |
| search, slow, 5 fF | f_det_mhz | 7790.6 | 7790.5 | -0.00 % |
| search, slow, 5 fF | f_ref_mhz | 7872.5 | 7872.5 | +0.00 % |
| search, slow, 5 fF | offset_pre_ppm | 10519 | 10519 | +0.00 % |
| search, slow, 5 fF | code_error_lsb | -0.03 | -0.03 | +0 |
| sense, tt | code | 35 | 35 | +0 |
| sense, tt | residual_zero_deg | 0.433 | 0.436 | +0.003 deg |
| sense, tt | sens_deg_per_af | 0.03444 | 0.03444 | +0.00 % |
| sense, tt | k_khz_per_af | 21.36 | 21.42 | +0.28 % |
| sense, tt | f_lock_mhz | 36.078 | 36.178 | +0.28 % |
| sense, tt | swing_mvpp | 1101.7 | 1099.2 | -0.23 % |
| sense, tt | f_det_mhz | 8117.8 | 8117.8 | +0.00 % |

Every figure is within its bound, most within 0.1 %. The bank bench on the same netlist gives 336.64 aF and a DNL of 8.55 aF, against 336.55 and 8.46 before. Before: runs of commit 484055c, its extraction with the fingers joined only; after: runs of commit 63ad1f8.

## Cost of each run

Each bench at one corner, `/usr/bin/time -f "%U %S %e" signoff sim signoff/captrim.toml BENCH --corner C -j 1`,
on the extraction as simulated, measured while this work ran other runs beside it (the load column), so the CPU
times read up to about 15 % high except where alone.

| Bench | Corner | Runs in CI | CPU a run (s) | Load beside it | Change in this work |
|---|---|---|---|---|---|
| search | slow, 5 fF | 16 | 547 | alone | the extraction as simulated |
| search | tt, 5 fF | | 626 | 3 to 8 runs | |
| model | tt | 1, and 1 for its fault | 445 | 1 to 2 runs | one locked run steps through every change; 1232 s before |
| sense | tt | 1 | 289 to 306 | 3 to 8 runs | |
| swing | slow | 1 | 252 | 3 runs | seeded 60 ns kicks in place of trrandom; 330 s before |
| trim | tt, fast | 4 in each configuration | 56, 51 | 3 runs | seeded 20 ns kicks, trapezoidal at 4 ps; 150 s before |
| vdev | fast | 1 | 152 | 3 runs | |
| pd | tt | 12 (4 corners, 8 samples) | 37 to 41 | little | three transients in place of six, 3 ps; 91 to 108 s before |
| comp | every corner, 8 samples | 12 | 17 | 4 runs | |
| bank | tt | 1 | 5 | | |
| bias | every corner | 4 | 1 | | |
| logic | | 1 | about 8 s wall | | |
| flow | slow and fast | 1 | about 100 s wall, 2 cores | | |

The lock bench holds no row, so `signoff run` does not run it (4 corners, 600 CPU s).

### Earlier, on the schematics

`signoff sim` exits with 1 on the 0 fF search, because the sensitivity rows cannot read a run without steps. The
run itself printed every figure of its own, and `run_cost.py` judges a run by that line.

One search at slow with 5 fF cost 349 CPU seconds, 5.8 minutes, against the plan's 5, before the bank's mend,
and 453 s after it, in the shared run above; run alone after it (`/usr/bin/time signoff sim signoff/captrim.toml
search --corner slow --samples 0 -j 1 --at csb=5e-15`), 429 s. Before the 200 MHz search it cost
608 s (`/usr/bin/time -v signoff sim signoff/captrim.toml search --corner slow --samples 0 --at csb=5e-15`, the
100 MHz search, 645 ns). The levers tried, in the plan's order:

1. The relative tolerance, from 1e-4 to 1e-3 (below), which halved the run.
2. The maximum step. A step above 4 ps gives no gain: at 5 and 6 ps the truncation-error control took over and
   the runs took twice the timepoints of the 4 ps run, and both miss the 2 % bounds (below).
3. The length of the search, the prefix and the windows: 396 ns at 5 fF in place of 645 ns (below).

ngspice's KLU solver was also tried on the sense bench: the same figures and no less CPU, and it ran a second
thread. Device evaluation takes about 80 % of the CPU (ngspice `rusage` on hand runs of the first 60 ns of the
search deck, with either solver; those two runs lacked signoff's one-thread setting, so only the share is taken
from them), spread over what were then 229 PSP transistors: 100 in the oscillator pair and its two banks, 52 in the logic's kit
buffers, 37 in the comparator and 40 in the rest. The bank's mend against overstress at code edges (a cascode on
each pull-down and a gate resistor a cell, `doc/failures.md`) adds 28 transistors and 14 rhigh resistors to the
pair's banks, which every bench that holds the pair carries. Going further needs fewer transistors in the whole-circuit deck
or a cheaper transistor model; neither is done.

## Maximum step

`make -j2 step-compare` runs the sense bench at tt (1 fF baseline) with gear at 1, 2 and 4 ps and with
trapezoidal integration at 4, 5, 6 and 8 ps. Against gear at 1 ps:

| Method, step | Residual at zero step (deg) | Sensitivity (deg/aF) | f_L (MHz) | Swing (mVpp) | Detector (MHz) | Timepoints |
|---|---|---|---|---|---|---|
| gear, 1 ps | 0.705 | 0.03449 | 32.72 | 1108.6 | 8157.8 | 338,005 |
| gear, 2 ps | 0.759 (+0.05) | 0.03433 (-0.5 %) | 32.94 (+0.7 %) | 1091.1 (-1.6 %) | 8145.3 | 208,006 |
| gear, 4 ps | 0.668 (-0.04) | 0.03191 (-7.5 %) | 35.73 (+9.2 %) | 1010.9 (-8.8 %) | 8051.5 | 65,073 |
| trapezoidal, 4 ps | 0.746 (+0.04) | 0.03466 (+0.5 %) | 33.24 (+1.6 %) | 1109.7 (+0.1 %) | 8136.4 | 65,069 |
| trapezoidal, 5 ps | 0.729 (+0.02) | 0.03378 (-2.1 %) | 33.53 (+2.5 %) | 1079.3 (-2.6 %) | 8146.4 | 130,007 |
| trapezoidal, 6 ps | 0.690 (-0.02) | 0.03363 (-2.5 %) | 33.84 (+3.4 %) | 1064.6 (-4.0 %) | 8139.1 | 130,007 |
| trapezoidal, 8 ps | 0.726 (+0.02) | 0.03238 (-6.1 %) | 35.33 (+8.0 %) | 1041.9 (-6.0 %) | 8136.1 | 117,013 |

Trapezoidal integration at 4 ps is the largest step inside the bounds (residual within 0.5 deg, sensitivity and
f_L within 2 %, swing within 5 %). Gear at 4 ps damps the tanks. Every whole-circuit run, and every run of a
comparison, uses trapezoidal integration at 4 ps. The swing bench keeps gear at 2 ps, whose damping reads the swing
low, on the safe side.

## Length of the search

The search clock is now 200 MHz. A trial is settled when the comparator's input at its strobe is close enough to
the value it would reach, in least significant bits of the code at that mode. The search sends the coarse bits in
acquisition mode, where the fine window's two codes on each side take up a coarse error, and the fine bits in
sense mode, where an error moves the final code. One LSB is about 22 mV at the comparator's input in acquisition
mode and 70 mV in sense mode at tt (15 and 36 mV at slow).

To see the whole settling, the search deck was run by hand at tt and slow with 5 fF, with the RTL built with
`-P sar_trim.COARSE_SETTLE=10 -P sar_trim.FINE_SETTLE=10`, so that every trial holds 50 ns. The error against the
value at the strobe, for the trial with the largest step of each kind:

| Trial | Step | Error at 15 ns | 20 ns | 25 ns | 30 ns | 35 ns |
|---|---|---|---|---|---|---|
| Coarse 2, tt (code 32 to 48) | 291 mV | 17.1 mV | 4.8 mV (0.22 LSB) | 1.4 mV | 0.5 mV | 0.1 mV |
| Coarse 2, slow (code 32 to 48) | 202 mV | 20.6 mV | 7.9 mV (0.54 LSB) | 3.0 mV | 1.2 mV | 0.5 mV |
| Fine 2, tt (code 46 to 48) | 138 mV | 41.4 mV | 19.9 mV | 9.2 mV (0.13 LSB) | 3.9 mV | 1.6 mV |
| Fine 2, slow (code 46 to 48) | 72 mV | 26.2 mV | 12.9 mV | 6.1 mV (0.17 LSB) | 2.9 mV | 1.3 mV |
| Fine 1 after acquisition, tt | 42 mV | 14.1 mV | 7.5 mV | 4.1 mV | 2.1 mV | 1.0 mV (0.01 LSB) |

The counts follow from it: a coarse trial settles 20 ns (within 0.54 LSB, a quarter of the fine window's margin),
a fine trial 25 ns (within 0.17 LSB), the first fine trial 35 ns after the return to sense mode, and the first
coarse trial 30 ns after acquisition mode is entered. With one 5 ns strobe cycle a trial and three cycles for the
reset synchroniser, DONE rose 232 ns after RST_N was released, against 423 ns with the 100 MHz search. The half
cell's trial, the seventh, behind the quarter-LSB offset cell, adds one fine trial and its strobe cycle (30 ns),
so DONE now rises 262 ns after release.

| Count | 100 MHz | 200 MHz |
|---|---|---|
| LOCK_CYCLES | 6 | 2 |
| COARSE_SETTLE | 2 | 4 |
| RELOCK_CYCLES | 3 | 2 |
| FINE_SETTLE | 4 | 5 |
| HALF_SETTLE | 4 | 2 |

`make settle-plot` runs the search at slow with 5 fF and plots the comparator's input and the code
(`doc/search_settling.png`, made by `benches/plot_settling.py`), with the input and its drift over the last clock
cycle before each strobe:

| Trial | Mode | Code | Input (mV) | Drift over the last 5 ns (mV) |
|---|---|---|---|---|
| 1 | coarse | 32 | 178.79 | 0.15 |
| 2 | coarse | 48 | -18.73 | -12.88 |
| 3 | coarse | 40 | 91.57 | 5.01 |
| 4 | coarse | 44 | 37.97 | -3.20 |
| 5 | fine | 46 | 7.42 | -0.09 |
| 6 | fine | 48 | -59.50 | -6.80 |
| 7 | fine | 47 | -29.98 | 0.68 |

The drift after a large coarse step is the tail of a 4 ns settling and stays well inside the fine window's margin.
At tt with 5 fF, coarse trial 2 read +2.7 mV where it settles to -2.1 mV (0.1 LSB from its code); the fine window
took it up and the search still ended at code 47, as with 50 ns trials. The logic bench and the flow use the new
clock: the flow's slack is 0.34 ns at slow and 0.10 ns at fast (`make flow`), and the comparator still resolves
200 uV within one 5 ns strobe cycle at every corner (`signoff sim signoff/captrim.toml comp --corner slow,cold,fast
--samples 0`).

## Prefix and windows

The oscillators reach full swing by 44 ns at slow and 54 ns at cold (ss, 1.08 V, 0 C), from the seeded noise kick,
in the search runs of the full sign-off run before this change. The prefix is 64 ns, and the tone and the
free-running offset are both read over its last 6 ns. After DONE the deck waits 25 ns for the zero-step window,
since the last code change comes 10 ns before DONE and the phase settles with a 5 ns time constant, then holds
+500 and -500 aF for 30 ns each (at 5 fF only), and ends with 10 ns free-running for the implied null. A run is
366 ns at 0 fF and 426 ns at 5 fF with the seventh trial (336 and 396 ns before it).

The sense bench keeps its 70 ns prefix. With 64 ns it read the same sensitivity but a lock range of 34.6 MHz in
place of 33.2 MHz at tt (the whole `signoff run` of captrim.toml in the last table, against `signoff sim signoff/captrim.toml sense --corner tt`). Its
K comes from the detector's frequency 10 ns apart, before and after the +500 aF step, while the bias still settles
and the reference's code changes in the same step, so f_L from that bench moves with the prefix by about 4 %. The
lock-range rows and the model's fit, which read it, need that measurement made apart from the code change.

## Relative tolerance

One search at tt, both tanks locked, trapezoidal at 4 ps, with the 100 MHz search. The relative tolerance is the
only change between the two rows.

| Relative tolerance | Code found | Residual (deg) | Timepoints | CPU | Run |
|---|---|---|---|---|---|
| 1e-4 | 32 | -0.10 | not recorded | 27.6 min | `signoff sim signoff/captrim.toml search --corner tt --samples 0 --at csb=0` |
| 1e-3 | 32 | +0.04 | 143,019 | 13.4 min | hand run of the same deck with `option reltol=1e-3` |

A 130 ns profile of the same deck gave 84,207 accepted and 13,566 rejected timepoints at 1e-4 against 33,036 and
5 at 1e-3, at 446 s against 171 s of CPU: the tight tolerance held the step near 1.5 ps on the latch and logic
nodes, far below the 4 ps bound that the tanks need.

## Drawn core

Every bench that holds ilo_pair now simulates its extraction. Magic extracts one device a finger (1174 MOS
instances against the schematic's 212 devices, and 1512 wire capacitors): the trim bench at tt on that netlist
took 16 CPU minutes, against 2 on the schematic. `layout/merge_fingers.py` joins each device's fingers (one
finger's width with m the count), after which the trim bench at tt and fast took 2.4 CPU minutes a corner
(`signoff sim signoff/ilo_pair.toml trim --corner tt,fast -j 2`, 2.4 min wall). In the whole `signoff run` of
captrim.toml on the extraction, eight searches at a time on 8 cores, each search took 9.2 to 12.3 minutes
wall (550 to 740 s; slow with 5 fF 730 s), against about 7 to 8 minutes on the schematics, so the two waves of
eight searches are about 22 of the spec group's 27 minutes. The CPU of one search alone was not measured again
(`run_cost` in `signoff/pending`). The drawn core's own configuration (DRC 12 s, LVS 2 s, the trim bench at four
corners 257 s, its layout fault 7 s) runs beside it.

## Model bench

The model bench (`model/model_bench.py`) first ran eleven pair runs of 95 ns and the multiplier's run side by
side, one thread each: 18.9 CPU minutes at tt, and the planted inj_net fault reran it, about 38 minutes for the
two. It now runs four: the detector free-running at 0 and at +500 aF (38 ns each; the two share every time, so the
bias's slow drift cancels in K), one locked run of 261 ns that steps the capacitance through -500, -250, 0, +250 and
+500 aF and then the tone by +3 and -3 MHz, each change settled 32 ns (about six Adler time constants) before a
3 ns window, and the multiplier's run (90 ns at 2 ps). Each pair run starts from one 30 fC pulse into each tank,
the detector a quarter period after the reference, and reaches full swing in about 4 ns, so the first window
opens at 10 ns. At tt it took 445 CPU seconds (5.5 minutes wall, the locked run being the longest), against
1232 s for the old bench on the same machine: K 18.138 against 18.127 kHz/aF, f_L 29.362 against 29.447 MHz,
the largest difference from the model 0.750 against 0.692 deg, every transistor phase point within 0.026 deg. The
planted fault still gives f_L 21.2 MHz. The early forms of the bench are in `doc/failures.md`.

## Whole runs

| Run | Wall | CPU | Command |
|---|---|---|---|
| `.ci/run` in a fresh clone of 33af705 (3365a56 with docs only), alone on 8 cores of another machine (AMD EPYC, KVM): scripts/datasheet_table.py makes the same datasheet table from its values.csv as from eb3cba0's (captrim 14 322 CPU s, spec group 1797 s, faults 342 s; ilo_pair 253 CPU s), SIGNOFF PASS for captrim, OPEN on ilo_pair's three rows; half the CPU of the runs below for the same work, still over the 200 CPU minutes and 30 minutes wall, and on 2 cores about 122 minutes of CPU a core against CI's 120 | 36.4 min | 243.8 min | `CI=true HOME=$(mktemp -d) /usr/bin/time -v bash .ci/run` |
| `.ci/run` in a fresh clone of 3365a56 (eb3cba0 with docs and two project rows of signoff/pending), alone on 8 cores of the same machine: the same figures as eb3cba0's (captrim 27 503 CPU s; ilo_pair 527 CPU s), SIGNOFF PASS for captrim, OPEN on ilo_pair's three rows; over the 200 CPU minutes and 30 minutes wall on this machine | 68.0 min | 468.3 min | `CI=true HOME=$(mktemp -d) /usr/bin/time -v bash .ci/run` |
| `.ci/run` in a fresh clone of eb3cba0: the trim, device-voltage, lock and comparator benches biased from beta_ref, the preamplifier's pair 200/1 um; alone on 8 cores of the machine that ran c4edc90 (captrim 28 852 CPU s, spec group 3674 s, faults 520 s; ilo_pair 594 CPU s, its trim bench now with beta_ref). SIGNOFF PASS for captrim, OPEN on ilo_pair's three rows as before; over the 200 CPU minutes and 30 minutes wall on this machine | 71.0 min | 492.0 min | `CI=true HOME=$(mktemp -d) /usr/bin/time -v bash .ci/run` |
| `.ci/run` in a fresh clone of c4edc90 (c88e5de with docs only), alone on 8 cores: SIGNOFF PASS for captrim, and its residual, sensitivity, output per aF and supply current at tt with 5 fF equal c88e5de's; slower throughout (captrim 26 414 CPU s, spec group 3349 s, faults 548 s; ilo_pair 502 CPU s against 194). The pd bench at tt then took 68.6 s alone against 37 to 41 s, so this machine ran about 1.7 times slower a core, 2.5 times under the whole run's load; over the 200 CPU minutes and 30 minutes wall on this machine | 66.2 min | 449.9 min | `CI=true HOME=$(mktemp -d) /usr/bin/time -v bash .ci/run` |
| `.ci/run` in a fresh clone of c88e5de: the extraction as kept (couplings between switch nodes kept), with every change above | 27.3 min | 181.2 min | `CI=true HOME=$(mktemp -d) /usr/bin/time -v bash .ci/run` |
| `.ci/run` in a fresh clone of 2ecfdc3: every coupling of a switch node kept, so each search cost about 10 % more | 30.5 min | 206.1 min | `CI=true HOME=$(mktemp -d) /usr/bin/time -v bash .ci/run` |
| `.ci/run` in a fresh clone of 15ce43b: the extraction as simulated (couplings of the switch nodes then still grounded), the cheaper model, multiplier, trim and swing benches; both configurations side by side (captrim -j 8, 10 682 CPU s; ilo_pair -j 1, 193 CPU s) | 27.4 min | 181.9 min | `CI=true HOME=$(mktemp -d) /usr/bin/time -v bash .ci/run` |
| `.ci/run` in a fresh clone of 84f17f1 (e35c6f6 with docs and two script tidies), alone on 8 cores; the same values.csv of both configurations as e35c6f6's, but slower throughout (captrim spec group 2588 s, faults 187 s; ilo_pair spec group 379 s, DRC 20 s against 12): not traced | 47.3 min | not measured | `CI=true HOME=$(mktemp -d) bash .ci/run` |
| `.ci/run` in a fresh clone of e35c6f6, with the model bench and its planted fault, alone on 8 cores (captrim spec group 1880 s, faults 196 s; ilo_pair spec group 294 s) | 35.2 min | not measured | `CI=true HOME=$(mktemp -d) bash .ci/run` |
| `.ci/run` in a fresh clone of c2c0b6a, the same design with the records remade, alone on 8 cores (captrim spec group 1511 s, ilo_pair 231 s); the same table as ffa0c43's | 25.5 min | 196 min | `time bash .ci/run` with HOME unset and CI=true |
| `.ci/run` in a fresh clone of ffa0c43, drawn core extracted, both configurations side by side, installs, build, layout and extraction included (captrim spec group 1619 s, ilo_pair spec group 257 s) | 27.3 min | 211 min | `time bash .ci/run` with HOME unset and CI=true |
| Whole `signoff run` of captrim.toml at c9c0167 (the same design), with signoff/ilo_pair.toml and single-bench trials beside it (spec group 1643 s) | 32.4 min | not measured | `signoff run signoff/captrim.toml` |
| `.ci/run` in a fresh clone of e370b81, seventh trial and passive mixers, installs and build included, alone on 8 cores (spec group 1288 s) | 21.7 min | not measured | `CI=true bash .ci/run` with HOME unset |
| `.ci/run` in a fresh clone, seventh trial and passive mixers, installs and build included, with the 30-sample record running five searches at a time beside it (spec group 2019 s) | 33.9 min | not measured | `CI=true bash .ci/run` with HOME unset |
| Whole `signoff run` of captrim.toml, mended bank, with the two planted faults (5 s) | 18.2 min | not measured | `signoff run signoff/captrim.toml` |
| `.ci/run` in a fresh clone, mended bank, installs and build included | 17.7 min | not measured | `CI=true HOME=$(mktemp -d) bash .ci/run` |
| Whole `signoff run` of captrim.toml, 200 MHz search | 15.5 min | 121 min | `/usr/bin/time -v signoff run signoff/captrim.toml` |
| `.ci/run` in a fresh clone, 200 MHz search, installs and build included | 16.4 min | not measured | `CI=true HOME=$(mktemp -d) bash .ci/run` |
| Whole `signoff run` of captrim.toml, 100 MHz search | 23 min | 179 min | `time signoff run signoff/captrim.toml` |
| `.ci/run` in a fresh clone, 100 MHz search | 22.5 min | 174 min | `CI=true HOME=$(mktemp -d) bash .ci/run` |
