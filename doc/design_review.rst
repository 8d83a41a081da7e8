Design review
=============

The plan was reviewed four times before and during the design by reviewers who had no part in it and who were
given only the specification and the plan. They worked concrete cases through it by hand and reported only
faults that they could show with a failing case. The table keeps each finding, its severity, the fix that
was made (or the reason for none) and the test, bench or run that covers it. Where the covering part is
not built yet, the row says so, and the part stands in ``signoff/pending``. A fifth section keeps, in the same
form, what the drawn core's first extraction and runs showed; no outside reviewer read it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 30 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - fatal
     - The injection terminations shared the injection gates' bias. A bench source at 0 V pulls about
       5 mA from each pad out of a bias fed by a 20 uA mirror, so the gates fall to ground and nothing
       locks.
     - ``inj_net`` terminates each pad in 50 ohm of rppd to VSS and couples it to the gates through
       cmim; the gates are biased through rhigh of more than 10 kohm from the core's replica.
     - The trim, device-voltage, sense and search benches drive the pads from 50 ohm sources at 0 V
       DC. The gate-bias check with the source at VDD is not built yet.
   * - R2
     - fatal
     - The bank step was computed from the drawn Cx alone. The switch's junction, overlap and pull-down
       add to the switch node, so the step falls to 0.288 fF and the range below mid-code to -1.97 %.
     - Each bit's Cx is fitted with the switch node's parasitics counted, including a pull-up and a
       pull-down a unit gated by the bit and 0.3 fF of estimated wire; the bank's loss is reported.
     - Bank bench (``bank.step_max_af``, DNL, ``bank.q_min``) and trim bench at every corner.
   * - R3
     - serious
     - The benches set the tone from a measurement that a user cannot make. A 5 fF baseline moves the
       detector by about 94 MHz, far outside the sense lock range.
     - The user scans the tone after a search and centres it in the range where VPH is DC, then
       searches again. The benches' sense-mode prefix stands in for that scan.
     - Searches at tt with the tone 10 MHz above and below the detector's frequency (``make
       tone-cases``, ``doc/tone_cases.md``); the model's tone scan (not built yet).
   * - R4
     - serious
     - The frequency shift between acquisition and sense mode was judged against the acquisition lock
       range, while after the change both oscillators sit in the much narrower sense range.
     - Reset with acq off and the half cell in its after-search state; the acquisition segment keeps
       its tank capacitance between modes; the shift is reported.
     - Trim bench (``trim.acq_shift_mhz``) at every corner.
   * - R5
     - serious
     - Injection devices with their sources at ground see VDD plus half the swing, 1.62 V at the fast
       corner, beyond the sg13_lv model's 1.5 V.
     - The sense injection pair's source sits on a node lifted to about 0.33 V by the replica. The row
       bounds drain-source, gate-source and gate-drain voltages; the drain-bulk junctions reach the tank
       peak, 1.80 V at fast, far below the kit's 12 V junction breakdown, and are printed apart.
     - Device-voltage bench (``vdev.vdev_max_v``, project row ``device_voltage`` at fast), injection on,
       acquisition on and off, with the code stepped in each mode (R25).
   * - R6
     - serious
     - A noiseless transient never starts the symmetric oscillators, and the NAND latch settles at
       mid-rail and enters Icarus as unknown.
     - A seeded noise current on both tanks in every free-running run; the SR latch is cleared by
       RST_N; the measurement fails with fewer than 20 crossings.
     - Swing bench start-up times; ``tests/test_wavemeas.py`` (too few crossings); the comparator bench's
       reset.
   * - R7
     - serious
     - With the reference 90 deg ahead, the sign convention made either the null read -180 deg or a
       capacitance increase read negative.
     - Residual = 360 f (t_det - t_ref) - 90 deg, wrapped, so lag and added capacitance read positive.
     - ``tests/test_wavemeas.py``: quadrature reads 0, a 1 ps detector delay at 8.23 GHz reads +2.96 deg.
   * - R8
     - serious
     - Bits drawn as one device with m = 2^k share one mismatch draw, so the DNL at the 31 to 32 step is
       four times too large and the residual under mismatch reaches 10.3 deg.
     - Every unit's cmims are separate instances; one switch per bit.
     - ``residual_mismatch`` (8 samples at tt, search bench), the same samples at slow, cold and fast
       (``doc/mismatch_corners.md``); bank DNL under mismatch (not run yet).
   * - R9
     - serious
     - A full save of a search run is about 3 GB; a varying step moves both tanks by up to 2000 ppm.
     - Save only measured nodes; one thread; one fixed maximum step in every run of a comparison.
     - Every deck's ``save`` line and fixed maximum step; ``doc/run_times.md``.
   * - R10
     - serious
     - Lock range that follows swing and threshold spreads 26.7 to 40 MHz, leaving little margin for
       the sensitivity and residual rows.
     - Class-A sense injection biased in proportion to the tail.
     - Sense bench ``sense.f_lock_mhz`` at tt in CI, and at every corner in ``doc/lock_range.md``
       (``make lock-range``).
   * - R11
     - serious
     - A model with the lock range from the lock edge misses agreement by about 3 deg at +500 aF.
     - The lock range is taken from the phase slope at the centre.
     - Sense bench ``sense.f_lock_mhz``; the model bench's ``fl_mhz`` from two locked runs with the tone
       stepped -+3 MHz (``model_lock_range`` at tt, every corner in ``doc/linearity.md``).
   * - R12
     - minor
     - The fine window could start at 58 and try codes 64 and 65, which wrap to 0 and 1.
     - start = min(max(coarse - 2, 0), 56).
     - Logic bench sweeping the null from -1 to 64.9 LSB.
   * - R13
     - minor
     - The half cell in its search state during the prefix biases the offset before trim by half an LSB.
     - The half cell stays in its after-search state in reset.
     - Search bench prefix (``search.offset_pre_ppm`` at tt).
   * - R14
     - minor
     - One offset budget was counted for two blocks.
     - 2.5 mV at 3 sigma each for the multiplier and the preamplifier, added in RSS. The preamplifier
       meets it; the multiplier does not (its switching quads' mismatch), and its row stays open.
     - Project rows ``pd_offset`` and ``comp_offset`` over 8 mismatch samples.
   * - R15
     - minor
     - Inductor mismatch was overstated: 1 % of L is 6.6 LSB, not 13.
     - Corrected in the plan.
     - None needed.
   * - R16
     - minor
     - The co-simulation's input vector held only the comparator, so the logic never left reset.
     - clk, rst_n and cmp form one input vector.
     - The search bench itself.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 30 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R17
     - serious
     - Circuit faults planted in a drawn cell never reach the simulation once its extraction replaces
       the schematic, so the faults check fails.
     - Circuit faults go into cells that stay schematic: the start-up device of ``beta_ref`` and the
       swapped coupling capacitors of ``inj_net``. The reference starts from a supply ramp without its
       start-up in simulation (its zero-current state has a loop gain of about 4 in weak inversion), so
       a start-up device merely left out is not seen; the planted fault wires the kick device's drain to
       VSS in place of vp, which holds vn at ground while the start-up is active, and the reference stays
       off.
     - ``tests/faults/startup_wrong_node.patch`` (``bias_startup``: start ratio 0.0006 at tt, slow and
       fast; at cold even the operating point falls to zero current, ratio 1.49) and
       ``tests/faults/search_wrong_sense.patch`` (``logic_bench``: 6600 failed checks), both
       ``[[fault]]`` entries of ``signoff/captrim.toml``. The swapped capacitors wait for the model bench.
   * - R18
     - serious
     - The CI budget added up to about 40 minutes on 8 cores.
     - One search run at the slow corner in at most 5 CPU minutes; runs at 0 fF end after the residual
       window; the maximum step chosen against a 1 ps run. The search now runs at 200 MHz with settle
       counts taken from the comparator's input, and a run at slow with 5 fF costs 349 CPU seconds, so
       the 5 minutes are not reached yet (``run_cost`` in ``signoff/pending``).
     - ``doc/run_times.md``: ``make run-cost``, ``make -j2 step-compare`` and ``make settle-plot``.
   * - R19
     - serious
     - The drawn array adds switch-node wire that the schematic lacks, enough to use up the margin of
       ``trim_range_down`` at the fast corner.
     - ``layout/floorplan.py`` plans the array (columns R_P, R_N, D_N, D_P mirrored about the axis
       between the tanks; each bit's units in adjacent rows of one Metal5 strip; switches under the P/N
       boundary) and gives each switch node (0.59 fF for bit 0 to 9.26 fF for bit 5) and each tank line
       (19.5 fF) its load as cparasitic in ``cap_bank``. Each bit's Cx was refitted and the fixed tank
       cmim trimmed by the tank lines' 9.75 fF diff, so the frequency holds (8259.9 against 8259.3 MHz).
       An interdigitated column order was rejected: it needs a 9.3 um run a switch node, 1.1 fF a unit
       on bit 0.
     - ``doc/floorplan.md`` (``make floorplan``); bank bench at tt, step 329.6 aF (325.2 before), DNL
       0.014 LSB; trim bench at fast, 2.392 / 2.169 % (2.391 / 2.171 before), each from ``signoff sim``
       of that bench; every corner in CI. On the extracted core: not built yet.
   * - R20
     - serious
     - Probes into a drawn cell from a deck that nests it are not renamed after extraction.
     - Device voltages are measured with ``ilo_pair`` at the deck's top.
     - Device-voltage bench ``benches/vdev.sp``.
   * - R21
     - serious
     - The whole-circuit work held more serial simulation than one landing can hold.
     - The work was split: the circuit at tt first, then run cost, then corners.
     - The landings themselves.
   * - R22
     - serious
     - The first cut's lock range was about 25 MHz at tt, which leaves the residual under mismatch at
       about 12 deg.
     - The injection level is set once for every bench, 0.115 V EMF a source (57.5 mV on each pad),
       for a lock range near 33 MHz at tt with the real bias and the multiplier's load.
     - Sense bench ``sense.f_lock_mhz``; ``residual_mismatch``.

Third review
------------

Three cases were worked by hand from the plan and the specification, without simulation, and each was then
run on the design as it stands.

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 30 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R23
     - serious
     - A user who starts at the nominal tone on a fast die is about 360 MHz from the detector, outside even
       the acquisition range. Neither oscillator locks, the search ends at an arbitrary code, and the
       reference is then so far from the detector that no tone gives a common sense lock range: the scan
       has no centre to find. The benches set the tone at the detector's frequency and never see it.
     - The user's procedure is a fresh search at each tone step of at most 30 MHz across the process
       spread, then centring where VPH is DC and searching again. It belongs to the model's tone scan,
       which is not built yet (``tone_scan`` in ``signoff/pending``).
     - ``doc/tone_cases.md`` (``make tone-cases``): at fast with the typical tone
       the search ends at code 60 against a null of 32.02, with the detector 43,400 ppm and the reference
       23,500 ppm from the tone (neither locked). At tt with the tone 10 MHz above or below the detector,
       the search still ends at code 32, residual -0.06 and -0.07 deg.
   * - R24
     - serious
     - The residual under mismatch was budgeted and sampled at tt alone, while the locked row names no
       corner. At the lowest lock range of the plan's window, 28 MHz, quantisation alone is 6.4 deg, and
       with DNL, offsets and port asymmetry the case reaches 11 deg.
     - The same 8 mismatch samples run at slow, cold and fast outside CI; CI keeps the samples at tt,
       where the row's samples run.
     - ``doc/mismatch_corners.md`` (``make mismatch-corners``): every one of the 24 samples
       within 10 deg, the worst -8.51 deg at cold, one code from a null 3.8 codes below mid-code, where
       the multiplier's offset (``pd_offset``, open) tips the last decision. ``doc/lock_range.md``
       (``make lock-range``): f_L 30.3 MHz at tt, 35.1 at slow, 42.0 at cold and 32.7 at fast, inside 28
       to 45 MHz, so the case's 28 MHz is not reached; its lowest is at tt, where CI samples.
   * - R25
     - serious
     - The swing bench, which measures device voltage, has no injection and runs only at slow, 1.08 V, so
       an overstress at 1.32 V in acquisition mode, with the two currents adding at the centre of the
       lock range, would pass.
     - Already measured: the device-voltage bench runs at fast with injection in both modes (1.448 V).
       Stepping the code in each mode there found 1.735 V across the bank's pull devices at code edges;
       a gate resistor a cell and a cascode on each pull-down bring it to 1.461 V (``doc/failures.md``).
     - Project row ``device_voltage`` at fast.

Fourth review
-------------

The whole circuit on schematics was read after the corners work: a fresh-clone CI run, the search waveforms at
every corner, every leaf netlist, the records made outside CI and two probe runs of the oscillator pair alone in
steady state (K = 19.0 kHz/aF, +-500 aF moving the locked phase by +19.4 and -19.5 deg, so f_L = 28.5 MHz at
tt). A second reader then checked the fixes proposed for that round (R31 to R35). Findings R29, R32 and R35
belong to the model, which is not built yet, and stand in ``signoff/pending``; R28, R31 and R33 are built with
the drawn core.

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 30 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R26
     - serious
     - The records made outside CI judged rows themselves: two scripts read the limits, parsed the run logs
       and marked each figure met or missed, with their own tests on copied logs, while ``signoff sim``
       already writes every row's verdict.
     - Each record runs ``signoff sim`` on a configuration in ``records/`` that includes the project's and
       adds the crossed corners, or stretch rows for the figures that no limit holds (the plan's 28 to 45
       MHz lock-range window, the residual at corners that the locked row does not name, its mean and 3
       sigma). ``scripts/record_doc.py`` copies signoff's table under the command and the commit, and
       refuses a table with a run that was not measured. The old scripts, their tests and their cases are
       gone.
     - ``make crossings``, ``make mismatch-corners``, ``make lock-range``, ``make tone-cases`` and
       ``make mismatch-spread``, each remade on this design (the commit is named in each doc); ``tests/test_record_doc.py``.
   * - R27
     - serious
     - The residual under mismatch passed by the draw, not by design. The multiplier's offset was 27 mV at 3
       sigma against its 2.5 mV, 6.9 deg of phase at cold on its own, so the 8 samples' spread reached mean
       +- 3 sigma of about 16 deg at cold. Its switching quads' threshold mismatch sets the duty cycle with
       which they commutate the gm pairs' DC current.
     - The multiplier is now two voltage-mode passive mixers. Each tank's signal is buffered by an NMOS
       pair with rppd loads and AC-coupled into a PMOS switching quad that the other tank drives, and the
       quad samples it onto the filter capacitors. No DC flows in a switch or a load, so neither a switch's
       threshold nor a load's mismatch multiplies a DC current. The switches are 2/0.13 um behind 110 fF of
       gate coupling, and each tank sees 5.35 fF at 8.2 GHz, as before (5.31 fF). Three attempts are in
       ``doc/failures.md``.
     - Row ``pd_offset`` (-2.09 to +1.84 mV at 3 sigma at tt in the pd bench run of this change; ``pd_gain`` at least 0.206 V/rad, at cold); ``doc/mismatch_spread.md``: over 30 samples the
       residual's mean +- 3 sigma is -5.43 to +5.25 deg at tt and -4.59 to +4.97 deg at cold.
   * - R28
     - serious
     - The floorplan keeps each bit's units in adjacent rows, which is not interdigitated, so a gradient
       along a column moves the large bits against the small ones. Interleaving the two banks with each
       other instead would run one tank's line beside the other's for the array's length.
     - Each bit of more than one unit is two blocks placed symmetrically about its column's centre,
       largest outermost (5a 4a 3a 2a 1a H 0 Q 1b ... 5b), each block with its own switch and pulls beside
       it and the two sharing only the bit's gate line, with a dummy row at each end; the detector's dummy
       bank is the trim bank's mirror image about the axis between the tanks, 25.5 um of array and two VSS
       lines between their nearest tank lines (``layout/floorplan.py``, ``layout/cap_bank.py``,
       ``layout/ilo_pair.py``).
     - ``signoff/ilo_pair.toml``: zero DRC errors, LVS matched, ``trim_range_up`` and ``trim_range_down``
       at every corner on the extracted core (worst 2.35 and 2.14 % at fast), ``tank_coupling`` (Magic
       extracts no capacitance between the two tanks). The rows stand open because inj_net, which the
       trim bench holds, has no layout (``signoff/pending``).
   * - R29
     - serious
     - The sense bench takes K across its +500 aF step 10 ns after the prefix, while the bias settles and
       the code moves: 19.5 kHz/aF with a 70 ns prefix, 18.1 with 120 ns, against 19.0 in steady state on
       the pair alone. A model fitted to either misses its 1 deg.
     - The model bench (``model/model_bench.py``) takes K from two free-running runs at code 32 (the
       detector at 0 and +500 aF, the reference far off at code 0) and f_L from the locked phase slope at
       the centre; every run shares one start and changes one thing. The sense bench's K is not used.
     - ``model_agreement`` at tt in CI (0.69 deg, model bench run of this change); every corner in
       ``doc/linearity.md``.
   * - R30
     - minor
     - VPH fell to 60 mV at tt and fast during the search and sat near 0.2 V while sensing, so each
       follower's tail left saturation and the output's gain and range were not a follower's.
     - The multiplier's output common mode comes from a replica of one follower finger, so VPH sits one
       follower Vgs below it: 0.35 V at tt and 0.25 V at cold, and 0.20 to 0.43 V over +-30 deg of phase at
       every corner in the pd bench. A follower's tail leaves saturation near 0.1 V.
     - Project row ``follower_gain`` at every corner (0.849 to 0.860 against at least 0.8 in the pd bench runs of this change).
   * - R31
     - fatal
     - Interleaving the bits unit by unit puts about 60 Metal5 plates of different bits side by side in a
       column, about 1.3 fF a facing pair. That load falls on an off node only when its neighbour is on, so
       bit 0's step becomes 0.43 fF and trim_range_down at fast falls to about 1.6 %.
     - Bits in mirrored blocks: 12 boundaries a column, each a 0.5 um grounded Metal5 strip 0.6 um from
       both plates, so no two plates of different bits face each other. The floorplan counts what remains
       in every code state: the neighbouring blocks' switch-node runs, 17 aF a boundary (0.06 LSB at most
       on one node); Cu and Cx were refitted on the extraction (``doc/failures.md``).
     - The bank bench on the extracted core, every code and both offset cells: steps 324.8 to 336.6 aF,
       DNL 8.5 aF at tt (``trim_step``); 286 to 326 aF, DNL 32.5 aF at fast.
   * - R32
     - serious
     - The planned inj_net fault, the sense and acquisition coupling capacitors swapped, moves f_L only 5 to
       13 %, inside the model's 28 to 45 MHz window, so the faults check would fail.
     - The planted slip is the sense coupling cmim typed 2 um a side (``tests/faults/inj_sense_cmim_2um.patch``):
       f_L 21.5 MHz at tt. Both terminations ten times too long gave 45.9 MHz, outside the window by only
       2 % (``doc/failures.md``), so that slip is not the plant.
     - ``model_lock_range`` (28 to 45 MHz at tt) under the fault, in ``signoff run``'s faults check.
   * - R33
     - serious
     - Once ilo_pair is drawn, the bank bench (which holds cap_bank) and the trim bench (which holds
       inj_net) name cells that the drawn configuration does not list, and three codes alone would not show
       a bad step on the drawn array.
     - The bank bench holds ilo_pair and sweeps all 64 codes and both offset cells by .ac on the reference
       tank, inductors removed and cores unbiased; inj_net is listed in ``signoff/ilo_pair.toml`` as a
       schematic cell with no layout.
     - ``trim_step`` on the extracted core (336.6 aF at most at tt).
   * - R34
     - serious
     - With the multiplier at its budget the residual at tt still sums to about 10.7 deg at 3 sigma,
       because the half cell leaves up to 0.5 LSB (3.1 MHz), asin(3.1/28.5) = 6.2 deg at the pair's
       steady-state f_L. Raising the injection to 33 MHz at tt would take cold past 45 MHz.
     - The half cell is now searched as a seventh trial, behind a quarter-LSB offset cell (81 aF at tt)
       that is off during the search and on after it, so the search rounds to +-0.25 LSB. Both banks carry
       the cell; reset and the dummy bank hold 32.75 LSB. The trial costs 30 ns (DONE 262 ns after
       release). Budget at tt, 3 sigma: quantisation asin(1.55/28.5) = 3.1 deg, plus the RSS of bank DNL
       (3.4 deg) and the multiplier's and preamp's offsets (1.0 deg) = 3.5 deg, plus port asymmetry 1.0
       deg: 7.6 deg.
     - ``logic_bench`` (null swept in 0.05 LSB steps, error within 0.25 LSB), the search rows at every
       corner, ``residual_mismatch``, ``doc/mismatch_spread.md``.
   * - R35
     - minor
     - The model bench's block runs (two free-running, five locked, the multiplier) cost about 13 CPU
       minutes, and the inj_net fault reruns them after everything else, so CI would reach about 33
       minutes.
     - The model command starts its block runs side by side, one thread each (eleven pair runs and the
       multiplier's). Its kicks are a seeded PWL that ends at 20 ns, which halved each run's cost (``doc/failures.md``).
     - CI wall time in ``doc/run_times.md``.

Fifth review
------------

The drawn core was read once it stood: its layout, Magic's extraction, the bank, trim and device-voltage benches
on the extraction, and a whole ``signoff run`` of both configurations on it (the spec group took 1643 s on 8
cores, ``doc/run_times.md``). Each finding was run before it was fixed.

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 30 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R36
     - serious
     - Magic extracts one device a finger: the drawn pair's netlist holds 1174 MOS instances where the
       schematic has 212 devices, and the trim bench at tt took 16 CPU minutes against 2, so the searches
       on the extraction would not fit CI's 30 minutes. Joined as one device with w the sum and ng the
       count, a 16-finger switch reads 31 % less drain capacitance than its fingers.
     - ``layout/merge_fingers.py`` joins each device's parallel fingers as one finger's width with m the
       count and each junction the fingers' mean: the same drain capacitance and conductance at 8 GHz, on
       and off, and one mismatch draw over the whole area, as for the schematic's device. The configurations
       name that netlist as the cell's extraction (``extracted``); signoff matches it with the schematic.
     - ``tests/test_merge_fingers.py`` (a known pair of fingers in both orders, the kept lines, a garbled
       or missing parameter); the trim bench at 2.4 CPU minutes a corner.
   * - R37
     - serious
     - The floorplan's wire loads were 40 % low on the switch nodes (the plates' edges fringe to the Metal4
       VDD rail, the gate lines, junctions finger by finger) and 40 % high between each tank line and the
       plates under it, so the first extraction gave a mean step of 262 aF (bits 0 and 1 at 247 aF, with
       bit 0's Cx already near the smallest MIM) and a DNL of 72 aF, against 328 and 3 aF on the schematic.
     - Cu widened to 1.34 x 1.15 um and Cx refitted on the extraction (three passes of the bank bench);
       the fixed cmim refitted to hold f0 (8236 MHz at tt). The trim bench prints each bit's extracted
       node beside the floorplan's figure, and each tank's wire (57.8 fF a node, the core's 16 fF in it).
     - ``trim_step`` (336.6 aF at most, DNL 8.5 aF at tt), ``trim_range_up`` and ``trim_range_down`` on
       the extraction at every corner (2.35 and 2.14 % at fast).
   * - R38
     - minor
     - The device-voltage bench probes every block's nodes, but the extraction named only the nets of the
       bits of one block: blocks a and b of a bit are alike, so the match can't tell them apart, and the
       bench's probes (and any written through a loop variable, which signoff can't rename) were void.
     - The bank's script labels each block's nets and gate lines and the top script writes them per bank
       (``xbr_SP5a``); the bench probes the extraction's flat names.
     - ``device_voltage`` at fast on the extraction: 1.424 V.
   * - R39
     - minor
     - ``signoff/ilo_pair.toml`` lists inj_net, which the trim bench holds, as a schematic cell with no
       layout (R33); signoff then holds every row of that configuration to the schematic, so
       ``trim_range_up``, ``trim_range_down`` and ``tank_coupling`` can't pass while inj_net is undrawn.
     - None: the plan keeps inj_net outside the drawn core. The three rows stand in ``signoff/pending``
       with their figures on the extracted ilo_pair.
     - ``trim_range_up/schematic`` and the others, which signoff passes on the same runs.

Sixth review
------------

The plan was read again once the specification stood, against a fresh-clone CI run of be70de4, the benches'
decks and the datasheet. The first finding is the cost of CI itself, which every later change pays.

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 30 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R41
     - serious
     - The trim, device-voltage, lock and comparator benches biased their blocks from ideal 20 uA sources,
       where beta_ref gives 20.5/18.7/14.4/23.5 uA at tt/slow/cold/fast: ``device_voltage`` was judged at fast
       with 15 % less tail current than the chip has.
     - Each of the four benches instantiates beta_ref as the top does, feeds its block's legs through 0 V
       ammeters, loads the other legs with the mirror diodes of the blocks they feed, and prints the bias it
       receives. On the new mismatch draws the comparator's offset left its row, so the preamplifier's pair
       went to 200/1 um a side (``doc/failures.md``). The model bench still takes 20 uA sources
       (``model_bench_bias`` in ``signoff/pending``).
     - The fresh-clone ``.ci/run`` of eb3cba0: ``trim_range_up`` and ``trim_range_down`` (2.31 and 2.11 % at
       fast, 23.5 uA), ``device_voltage`` (1.432 V at fast), ``comp_offset`` (-2.20 to 2.30 mV) and
       ``comp_resolve`` at every corner.
   * - R45
     - serious
     - ``.ci/run`` took 362 CPU minutes (46.9 min wall on 8 cores): on a 2-core machine at least 181 minutes
       against CI's 120, so no change would land. ``make sim`` started ten searches, about 25 minutes on 8
       cores, before a new user saw one figure.
     - The extraction as simulated joins each group of parallel MIM units into one MIM of the same area and
       half-perimeter and moves couplings under 3 % of both nets' wire to ground, keeping those of the tanks and
       those between two switch nodes, which set the bank's step. The model bench steps one locked run through its changes (445 CPU s in place of 1232), the
       multiplier bench reads three transients in place of six, the trim and swing benches take seeded kicks
       that end after start-up (trim at 4 ps trapezoidal). ``make check`` runs the drawn core's configuration on
       one core beside the whole circuit's. ``make sim`` runs one search at tt with 5 fF and plots it. One
       search still costs about 10 CPU minutes against 5 (``run_cost`` in ``signoff/pending``, three attempts
       in ``doc/run_times.md``), so the allocation gives the searches 145 of the 200 minutes.
     - ``doc/run_times.md``: the fresh-clone ``.ci/run`` (CPU and wall), each group against its allocation.
   * - R57
     - minor
     - The datasheet's tone scan allowed 30 MHz steps, which can jump the 16.4 MHz span with VPH DC (tt, 5 fF).
     - Steps of at most 10 MHz.
     - ``doc/tone_scan.md``, which steps 10 MHz.
   * - R58
     - minor
     - The datasheet gave the CI's mismatch residual as within 3.0 deg (table: -4.105) and let the 200 model
       draws, made before the 200/1 um preamplifier pair, bound it.
     - Both stated as they stand.
     - ``residual_mismatch`` in the fresh-clone ``.ci/run`` of 33af705 (-4.105 to 2.47 deg).
