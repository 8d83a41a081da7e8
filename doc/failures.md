# Design failures

## Search ends after the sensing window opens
The search bench first opened its sensing window at 470 ns, but DONE rises at about 475 ns. Two cycles of the
reset synchroniser and one cycle to enter acquisition mode come before the planned 40 cycles. The windows now
start at 490 ns.

## Reset missed at time zero
With RST_N low from time zero, Icarus under d_cosim saw no falling edge and every output read 0 until the first
clock edge. The bench now holds RST_N high for 0.2 ns before it pulls it low.

## Measurements on a differential pair of nodes never ran
The decks measured zero crossings with `meas ... when v(a,b)=0`, which ngspice's measure does not accept (no such
vector), so every frequency and phase measure failed. The decks now use `when v(a)=v(b)`, which measures the same
crossing of the difference.

## Waveform names in another case
ngspice's wrdata keeps the deck's case (v(CS_P)), while the post scripts looked for v(cs_p), so every post script
failed on a missing vector. The waveform reader now folds every name to lower case, as SPICE node names are, and a
test covers it.

## Current reference too slow to start
The first beta_ref had L = 2 um mirrors, 6 pF of PMOS gate on one node, so after a 5 ns supply ramp it took about
150 ns to settle and the oscillators had not started at the end of the 80 ns swing run. The mirrors are now
W/L = 8/0.5 um with the same ratio, which settles within 20 ns; an output moves 3.6 % for 0.3 V on its load.

## Multiplier filter slowed by the preamplifier
The preamplifier's input pair needs about 100 um2 a side for its offset, about 0.8 pF of gate, which put the
multiplier's second pole near 30 MHz behind its 5 kohm resistor and 120 fF capacitor. The capacitor was removed and
the resistor cut to 2.6 kohm, so the preamplifier's gates form that pole near 75 MHz.

## Stiff integration damped the sensing phase
Gear integration at a 4 ps maximum step read the sensitivity 2.4 % low and the swing 5.7 % low against a 1 ps run,
through its numerical damping. Trapezoidal integration at 4 ps reads within 0.1 %, so the whole-circuit benches use it.

## Trim bank's top step too large
The first bank's 31 to 32 step was 358 aF at tt against the 350 aF row, and its DNL spread to 82 aF at the fast
corner. Each bit had one pair of always-on 10 kohm pull-downs, comparable to the switch node's 4 kohm reactance at
8 GHz and weighing 1/2^k on each unit, so every bit's step moved differently over corners and the bank lost Q. The
bank now has one PMOS pull-up and one NMOS pull-down a unit, both gated by the bit, so an off bit's nodes sit at VDD
and an on bit's at ground, and each bit's Cx is a rectangle fitted for equal unit steps. The step is 325 aF at tt
and the DNL at most 8 aF at every corner.

## Multiplier offset from its switching quads
With 0.75/0.13 um quads the multiplier's output offset had a sigma of 15 mV over eight mismatch samples. A quad's
threshold mismatch sets the duty cycle with which it commutates the gm pair's DC current. Quads of four times the
area halved it (sigma 8.5 mV, 27 mV at 3 sigma, the first attempt), which still missed the 2.5 mV row, and larger
quads would have loaded the tanks beyond their budget.

The second attempt took the DC current out of the switches. Each tank's signal is first buffered by an NMOS
pair with its own rppd loads and then AC-coupled into a PMOS switching quad whose outputs return to a
common-mode node that carries no DC. With the quad's outputs loaded by 3 kohm the mixer worked in current mode,
and two samples read +0.32 and +0.14 mV where the Gilbert cell read -15.3 and +8.0 mV, but Kpd fell to 0.065
V/rad. The tank drives the switch gates with only 0.23 V, so each switch is several kilo-ohms on and the signal
current divided between the switches and the loads. With the loads raised to 100 kohm the same switches sample
the buffer's drain swing onto the filter capacitors (voltage mode), which gave Kpd 0.236 V/rad at tt and 0.213 at
cold, and an offset of 2.95 mV (mean plus 3 sigma over the 8 samples). What remained came from the eight 1/0.13 um
switches: a switch with a higher threshold conducts less on its peaks, so its share of the sampled wave no longer
cancels against its partner's (0.36 mV for a 1 sigma threshold step on one switch).

The third attempt drove each core's switch gates from the other core's buffer, so that signal and switching wave
passed through equal stages. Kpd rose to 0.289 V/rad, but the offset grew to 5.1 mV at 3 sigma, because each
buffer's load then set the other core's switching amplitude as well.

The design kept is the second attempt with 2/0.13 um switches, which halves their threshold spread by area
(1.5/0.13 um gave 2.7 mV). The larger gates first cost 7 % of gain (Kpd 0.198 V/rad at cold, under its 0.2)
because the 55 fF gate coupling no longer delivered the tank's swing, and a larger coupling cap on the buffer
side did not help. With 110 fF on the gate side the gain is back (0.231 V/rad at tt, 0.206 at cold), the offset is
within -2.09 to +1.84 mV at 3 sigma over the 8 samples, and each tank sees 5.35 fF at 8.2 GHz, as it did before
the change (5.31 fF), so the fixed tank capacitance needed no refit.

## Latch offset too large
The first StrongARM (pair 16/1 um, cross-coupled 4/0.3 um) added about 1 mV sigma at the preamplifier's input. The
latch's pair and cross-coupled devices were enlarged and the preamplifier's gain raised from 4.9 to 5.6.

## Output follower too low at the slow corner
The first sf_out put VPH at 0.20 V at the slow corner, where its sink fell into triode on a 0.15 V swing. The
follower was widened to 80 um and the mirror's density lowered, which lifts VPH to 0.25 V.

## Search run over its time limit
At the first injection level the search at 5 fF ran 645 ns at a relative tolerance of 1e-4 and was stopped after
30 minutes. The relative tolerance of the whole-circuit benches is now 1e-3 (see run_times.md).

## Reference tank without its start-up kick
The reference's noise source in the search, swing and lock decks was written trrandom(2 10p 1 ...), whose third
argument is a delay, not a seed, so it stayed silent for a second and the reference started from round-off alone: at
the slow corner its swing was still 210 mVpp at 80 ns. Both tanks' sources now start at once.

## Search logic too slow for a 200 MHz clock
With the search clock raised from 100 to 200 MHz, the flow's slow corner missed setup by 0.24 ns on the path from
`cmp` through the trial arithmetic to the code register, because the comparator's decision arrives 3.5 ns into the
5 ns cycle. The logic now forms the next code for both outcomes from registered state, and `cmp` only selects
between them, which leaves 0.34 ns of slack at slow.

## Bank devices over 1.5 V at code edges
A whole-circuit search at the fast corner showed the bank's pull devices near 1.7 V for under a nanosecond at code
edges, and the device-voltage bench, which held the code at 32, could not see it. With the code stepped in both modes
(32 to 31, every cell toggling, and 32 to 0, bit 5 alone, 60 ps edges), the bench read 1.735 V at fast. An off bit's
switch node rides at VDD plus a third of the tank swing, 1.46 V, so any kick above 45 mV breaks the limit. A falling
gate dumped the switch's channel charge into its nodes just as the pull-downs on the same gate let go, and the node
fell to -0.4 V, putting 1.73 V across the 1 um pull-up; a rising gate lifted the node through the switch's overlap
before the pull-down conducted, 1.56 V across the pull-down. Each cell's gates now sit behind an rhigh resistor
(100 kohm over its unit count), so the pull-downs, still on, take the channel charge, and each pull-down has a
cascode with its gate at VDD. Neither alone was enough (1.52 V and 1.71 V). The bench reads 1.461 V at fast; the step
moved by 0.6 aF and the range by 0.01 %.

## Search run stopped at cold under mismatch
In the mismatch record at every corner (`make mismatch-corners`), sample 5 at the cold corner stopped 12.5 ns into
start-up with "timestep too small" at the current branch of the emulated sensing capacitor. That emulation drives a
1 pF capacitor straight from a VCVS copy of the tank voltage, and the trapezoidal rule's point-to-point ringing in its
current is undamped. A 0.1 ohm resistor in series (0.3 deg of phase at 8 GHz) damps it, in the search, sense and
lock benches; the same run then ends at code 32 with a residual of 2.97 deg.

## Start-up fault that nothing caught
The planted start-up fault was first aimed at a start-up device wired where it does nothing. The reference still
started from the supply ramp, because its zero-current state has a loop gain of about 4 in weak inversion, and the
start ratio stayed at 1. The planted fault now wires the kick device's drain to VSS, which holds vn at ground while
the start-up is active, so the reference stays off and `bias_startup` fails at every corner.

## Sense bench prefix too short at slow and cold
Run at every corner for the lock-range record, the sense bench failed at slow and cold: its oscillators had 2 mV of
swing at 60 ns at slow and none at 70 ns at cold, so the prefix's frequencies, the null estimate and K were wrong
(residual at the chosen code -42 and -51 deg). They reach full swing by 100 ns. The search deck, with the same core
and kicks, reaches full swing by 45 ns at slow and 55 ns at cold (the 0 fF runs of the whole sign-off run with the
mended bank); why the sense deck starts later was not found. The
record (`make lock-range`) uses a 120 ns prefix; the CI's sense run is at tt, where the swing is full by 60 ns.

## Bank bench lost a figure between analyses
The first bank bench with the quarter cell stopped with "RHS invalid": a vector made with `let` after an `ac`
run lives in that run's plot, and the next analysis left it behind. The bench now stores each cell's
capacitance in vectors made before the first analysis, which stay in the constant plot.

## Seventh trial longer than planned
The half cell's trial was planned at 25 ns, but a fine trial is the settle count (5 cycles) plus its strobe
cycle at 200 MHz, so the trial costs 30 ns and DONE rises 262 ns after release, not 257.

## Unit cmim under the kit's smallest MIM area
The trim bank's unit Cu, 1.14 x 1.14 um, is the smallest MIM width but 1.2996 um2, under MIM.f's 1.30 um2: a
first DRC run of one unit in KLayout's deck flagged it, along with the cmim PCell's TopMetal1 (1.26 um, under
TM1.a's 1.64 um). Cu is now 1.14 x 1.15 um, and its top plate is part of the 1.64 um tank line that runs over the
column. That line lies over each unit's plate outside the MIM and adds about 0.36 fF a unit to Cu, so each switch
node was refitted to about 7 fF (Cx 1.6 to 2.5 um wide, 1.14 um tall, from layout/floorplan.py's loads): the
bank's capacitance at code 32 rose from 69.0 to 79.4 fF diff, and the fixed cmim went from 6.09 to 5.8 um a side
to hold f0 (8233.4 MHz at tt against 8232.9).

## Bank's Cx drawn the other way up
The first LVS of the drawn bank left all 26 switch nodes unmatched: the schematic gave every Cx its top plate on
the switch node, while the floorplan and the layout put the Cx tops on the VSS line (TopMetal1) and the switch
node on the Metal5 plate that Cu shares. netgen keeps a cap_cmim's plates apart, so the schematic generator now
writes each Cx VSS first. The same run's DRC flagged 632 Vmim vias off the 5 nm grid: the PCell centres its vias
in the MIM, so a side such as 1.755 um puts them on 2.5 nm; Cx sides are now fitted in 10 nm steps.

## First drawing of the oscillator core
The first run of the oscillator core's script (now `layout/osc_core.py`) failed DRC and LVS on four slips. The Metal2 to Metal4 pads of stacked vias
(0.29 by 0.24 um) were under the 0.144 um2 minimum area (Mn.d); the script now grows every inner pad of a stack to
that area. Growing them by half the missing width put edges off the 5 nm grid; every coordinate is now snapped. MNA's
source bar stopped at MB's active edge, 0.07 um short of MB's first source stripe, which was both an M1.b space and
an open that left MNA's source and one end of RLS off VSS; it now reaches into the stripe. The M3R diode link and the
VBI riser were two Metal2 pieces 0.07 um apart; they are one rectangle.

Extraction then showed P and N unequal. ACQ coupled 0.38 fF to P and none to N, since it passed under M7 alone on
its way to the left side; it now has a twin line under M6 (N). To ground they differed by up to 0.16 fF, half of it
because M1's gate stub was shorter than M2's (by 1 um once the crossed wires were spread); both stubs now rise to
the same height, and 0.08 fF remains. Spreading the crossed gate wires (0.3 to 0.7 um apart) and the crossing
Metal5 plates (0.6 to 1.2 um) cut P to N from 4.6 to 4.1 fF.

## Trim step short on the first extraction
The first bank bench on the extracted core (`signoff sim signoff/captrim.toml bank --corner tt`, Cu 1.14 x 1.15 um)
gave a mean step of 262 aF against 328 on the schematic, 247 aF for bits 0 and 1, and a DNL of 72 aF. The
extraction put about 40 % more on each switch node than the floorplan planned: the plate's inner edge fringes to
the Metal4 VDD rail 0.5 um away (0.8 fF a unit), the gate lines add 0.4 fF, and the switches' and pulls'
junctions, extracted finger by finger, read about 20 % above the multi-finger model. The tank line coupled about
40 % less to each plate than planned, which is Cu lost. With bit 0's Cx at the smallest MIM its step could not
reach 328 aF, so Cu is now 1.34 x 1.15 um (as wide as fits under the tank line), and Cx was refitted on the
extraction in three passes of the bank bench: every bit's step is 327.8 to 328.2 aF and the DNL 8.5 aF at tt.
The fixed cmim went from 5.8 to 5.37 um a side, which brought the reference at code 32 from 7975 back to 8236 MHz
at tt (trim bench, extracted).

## Quarter cell's Cx past its row
One pass of that refit made the quarter cell's Cx 8.14 um tall, in a 7.2 um row. Its plate then ran into the
grounded strip beside it, and LVS found the quarter cell's switch nodes shorted to VSS in both banks, while DRC
passed because the two shapes merged. The offset cells' row is now 9.0 um (`OFFSET_MIM_L` 8.4 um), and the
refit keeps the quarter cell's Cx inside it (8.29 um).

## Extracted core five times slower to simulate
Magic extracts one device a finger: the drawn pair's netlist held 1174 MOS instances where the schematic has 212
devices, and the trim bench at tt took 16 CPU minutes against 2. `layout/merge_fingers.py` joins the fingers of
each device. Written first as one device with w the sum and ng the count, a 16-finger switch read 13.4 fF at its
drain at 8 GHz against 19.4 fF for its fingers, because the PSP model treats extracted junctions differently
with ng; the trim bench's reference moved from 8318 to 8436 MHz. Written as one finger's width with m the count
and each junction the fingers' mean, it reads 19.40 fF, on and off, as the fingers do, and the models draw one
mismatch over the whole area, as for the schematic's device.

## Banks' inner nets unnamed in the extraction
The device-voltage bench probes every block's switch and pull-down nodes. The extraction kept the schematic's
names only for the bits of one block (0, half and quarter cells): blocks a and b of a bit are alike, so the match
alone can't tell them apart, and their nets came out as net_x_y. The bank's script now labels each block's nets
(SP, SN, MP, MN and each bit's gate line), and the top script writes them per bank (xbr_SP5a). A later DRC run
found the dummy rows' TopVia1 off the 5 nm grid once Cu was 1.34 um wide; it is now snapped.

## Model bench: a capacitance step that slipped a cycle
The first model bench turned the tone on and stepped the sensing capacitance at the same instant. At -500 aF
the detector pulled in the long way round, slipped a cycle, and 50 ns later was still 2 deg from its lock
(residual -18.9 against -17.3 deg settled), so the model missed by 1.3 deg. Every locked run now locks at the
centre tone first (tone on at 40 ns) and takes its change 20 ns later, a small step from a lock that every run
shares, read 35 ns after it.

## Model bench: free-running frequencies read through the other oscillator's pull
With both oscillators free-running at code 32, 0.2 MHz apart, each pulled the other through the multiplier's
inputs, and the detector's frequency at +500 aF (code 40 on the reference, 48 MHz away) wandered by 0.2 MHz
with the beat: K, read from the difference, moved by 3 %. The start-up kicks also stayed on through the
windows, adding a random phase walk. The kicks now stop at 20 ns, and K comes from the detector beside a
reference running at code 0, about 200 MHz above it, whose pull beats fast and averages out over the 20 ns
window while the multiplier switches as in the product. Held off instead (tail current 0), the reference left
the multiplier unswitched and the model missed by 0.89 deg against 0.69.

## Model bench: trrandom held every step to 2 ps
The seeded trrandom kicks set a breakpoint every 10 ps for the whole run, so a 95 ns pair run took 250 CPU
seconds at an average step of 2 ps. The kicks are now a PWL of the same statistics from a fixed seed, ending at
20 ns: 120 CPU seconds, the step at its 4 ps maximum after the kicks.

## Model bench: the multiplier's output time constant without its load
The multiplier run first held only the followers on the filter node and read the output's time constant as
1.09 ns. In the product the comparator's preamp also loads that node; with it the time constant is 3.19 ns
(the pd bench reads 2.76 ns at the filter node itself).

## Planted inj_net fault: a termination ten times too long stayed near the window's edge
Both injection terminations drawn ten times too long (rppd 16.55 um) raised the model's fitted sense lock range
at tt from 29.4 to 45.9 MHz (signoff's faults check, model bench under the patch): outside the 28 to 45 MHz
window by 2 %, because the gate network's own impedance loads the pad, so the drive rose 1.56 times, not 1.8.
A planted fault caught by so thin a margin would stop being caught after a small change of the design, so the
plant is now the sense coupling cmim typed 2 um a side (tests/faults/inj_sense_cmim_2um.patch): f_L 21.5 MHz
(model bench at tt under that patch, in a worktree), 23 % under the window.

## Trim post script lost the bank's switch nodes
Once the simulated extraction joined each group of parallel MIM units into one MIM (`layout/merge_fingers.py`),
`benches/post_trim.py` found no unit Cu under the tanks and no bit's Cx under VSS, and every trim run failed on
"bit 2: 0 switch nodes". A joined MIM keeps its units' total area and half-perimeter, so the script now counts
the units in each MIM from both and names the bit from the Cx it matches. Every figure it prints is unchanged
on the joined netlist, and `tests/test_post_trim.py` finds the switch nodes in a joined bank.

## Start-up kicks that end at 20 ns moved the device voltage
The trim, swing and device-voltage benches held trrandom kick sources for the whole run, whose 10 ps
breakpoints held the step near 1.3 ps under a 2 ps bound. With a seeded kick that ends at 20 ns, the trim bench
at tt took 117 CPU s in place of 155 (and 56 s at 4 ps trapezoidal), and the swing bench with a 60 ns kick took
252 s in place of 330, each figure within 1.5 %. The device-voltage bench at fast took 107 s in place of 152 but
read 1.461 V in place of 1.425 V: its acquisition-mode peak depends on the oscillators' state when ACQ switches,
so another seeded start moves it by 36 mV. The bench keeps its trrandom kicks, so its figure stays comparable,
and the spread of that peak under the start-up noise is not yet recorded.

## Multiplier bench read before its common mode settled
Cutting the multiplier bench to three transients showed that the switch quads' sources take their DC only
through the switches, so the output common mode settles from the operating point with a time constant near
70 ns, toward a level that depends on the lag. The bench reads its levels and its offset 30 to 60 ns in, as the
six-transient deck read them at 40 ns: the settled common mode lies 8 to 10 mV away, and one mismatch sample's
offset drifts from -1.506 to -1.606 mV between 40 and 160 ns. One transient stepping through every lag was
tried first and failed, because each level inherited the previous level's common mode (17 figures at tt moved
past their bounds). The reference drive also started at its peak, so the operating point held the coupling
capacitors 0.275 V off their bias; every source now rises over the first 1 ns. Reading settled values would take
about 350 ns a run; the multiplier is to be redesigned as a Gilbert cell with its DC through the switches, and
the bench's settling is set again then.

## Small couplings moved to ground changed the bank's step
The first reduction of the simulated extraction moved every coupling under 3 % of both nets' wire to ground,
except the tanks'. The searches and the sense bench stayed within their bounds, but the bank bench's largest
step rose from 336.6 to 343.6 aF and its DNL from 8.5 to 15.6 aF, and at 1 % the same. The couplings between
two switch nodes carry the bank's differential charge from one block to the next, so grounding them changes
each bit's weight. Those are now kept (the bank reads 336.6 aF and 8.5 aF again), while a switch node's
couplings to the gate lines and other nets still move to ground. Keeping every coupling of a switch node also
restored the bank but cost the search about 10 % more CPU.

## Comparator offset at the row's edge
Once the comparator bench took its bias from beta_ref (in place of a 20 uA source into a PMOS mirror), the added
devices moved the mismatch draws, and comp_offset read 2.79 mV at 3 sigma of its 8 samples against 2.5 mV. It had
read 2.36 mV on the earlier draws. Over 24 samples at tt the comparator read 2.20 to 2.28 mV: it had no margin, so
passing on a set of 8 draws was chance. The preamplifier's input pair dominates. Doubling the latch's pair (64/1 um)
gave 1.89 to 1.97 mV, but the latch then resolved only 500 uV. Doubling the preamplifier's pair to 200/1 um a side
gave 1.69 to 1.73 mV over 24 samples and resolves 100 uV, so that is the fix (`signoff sim signoff/captrim.toml comp
--corner tt --samples 24` on each form). Its gate, about 1.6 pF a side, slows the multiplier's output: the pd
bench's t63 is 34.3 against 32.8 ns, pd_gain 0.204 V/rad at cold against 0.206, the model bench at tt agrees within
0.748 deg, and the search at tt with 5 fF ends at code 47 with 2.10 deg (2.06 before).
In the fresh-clone CI run of eb3cba0, the row's 8 draws read -2.20 to 2.30 mV: met, but with less margin than the
24-sample figure gives, because 8 samples set the 3-sigma figure only to about +-25 %.
