# WAKELOCK-CAPTRIM build and checks

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON ?= python3

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlists layout layout-plot lvs-netlists sim test check clean step-compare step-gear step-trap cap-bank floorplan run-cost settle-plot mismatch-corners mismatch-spread tone-cases lock-range crossings

all: netlists rtl layout build/kicks.inc

# Netlist each leaf cell as a subcircuit
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile xschem/xschemrc -n -s -q -x \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# Start-up kicks for the benches, seeded
build/kicks.inc: benches/kicks.py
	@mkdir -p build
	$(PYTHON) benches/kicks.py $@

# Drawn core: each block's KLayout script places the kit's PCells at the sizes of its xschem netlist,
# and layout/ilo_pair.py places the blocks and wires the level above
KLAYOUT_PATH := $(PDK_ROOT)/$(PDK)/libs.tech/klayout
export KLAYOUT_PATH
LAYOUT := build/layout/ilo_pair.gds
EXTRACTED := build/extracted/ilo_pair_merged.spice
layout: $(LAYOUT) lvs-netlists $(EXTRACTED)

build/layout/osc_core.gds: layout/osc_core.py build/xschem/osc_core.spice
	@mkdir -p build/layout
	klayout -zz -r layout/osc_core.py -rd netlist=build/xschem/osc_core.spice -rd out=$@

build/layout/cap_bank.gds: layout/cap_bank.py layout/floorplan.py build/xschem/cap_bank.spice
	@mkdir -p build/layout
	klayout -zz -r layout/cap_bank.py

build/layout/ilo_pair.gds: layout/ilo_pair.py build/layout/osc_core.gds build/layout/cap_bank.gds
	klayout -zz -r layout/ilo_pair.py -rd out=$@

# The netlist every bench simulates: Magic's extraction (capacitance only, by signoff extract,
# which matches it with the schematic first) with each device's fingers joined, parallel MIM units joined and
# couplings under 3 % of a net moved to ground (layout/merge_fingers.py).
# signoff extract reads the configuration's own extracted netlist where one is named, so Magic's comes
# from a copy of signoff/ilo_pair.toml without that key
build/extracted/ilo_pair.spice: $(LAYOUT) build/lvs/ilo_pair.spice signoff/ilo_pair.toml
	sed '/^extracted = /d' signoff/ilo_pair.toml > build/magic_extract.toml
	signoff extract build/magic_extract.toml ilo_pair
	@head -1 $@ | grep -q 'extracted by Magic' || { echo "$@ is not Magic's extraction"; exit 1; }

$(EXTRACTED): build/extracted/ilo_pair.spice layout/merge_fingers.py
	$(PYTHON) layout/merge_fingers.py $< $@

# Layout pictures for the datasheet: the whole core and one oscillator
layout-plot: $(LAYOUT)
	klayout -zz -r layout/ilo_pair.py -rd out=build/layout/ilo_pair.gds -rd png=doc/ilo_pair_layout.png \
	  -rd core_png=doc/osc_core_layout.png

# Netlists for LVS: the schematic without its wire-load estimates (ideal elements, not drawn);
# ilo_pair is its hand-written level with both leaf cells
lvs-netlists: build/lvs/ilo_pair.spice

build/lvs/%.spice: build/xschem/%.spice
	@mkdir -p build/lvs
	grep -v -i -w cparasitic $< > $@

build/lvs/ilo_pair.spice: netlist/ilo_pair.spice build/lvs/osc_core.spice build/lvs/cap_bank.spice
	cat $^ > $@

# One whole-circuit search at tt with 5 fF, no mismatch samples: its figures and a plot
SIM_RUN := build/sim
SIM_MINUTES := 10
SIM_FOLDER := $(SIM_RUN)/spec/search/tt_csb_5e-15
sim: all
	@echo "make sim: one whole-circuit search at tt with 5 fF on the extracted core, one ngspice thread;"
	@echo "it takes about $(SIM_MINUTES) minutes on one core (doc/run_times.md); log in $(SIM_RUN).log"
	@rm -rf $(SIM_RUN); mkdir -p $(SIM_RUN)
	@signoff sim signoff/captrim.toml search --corner tt --samples 0 -j 1 --at csb=5e-15 --out $(SIM_RUN) \
	  > $(SIM_RUN).log 2>&1; code=$$?; \
	test -f $(SIM_FOLDER)/post.log || { echo "make sim: the search wrote no figures (exit $$code)"; exit 1; }; \
	grep -E '^(residual_deg|code|sens_deg_per_af|vout_uv_per_af|idd_ma) = ' $(SIM_FOLDER)/post.log \
	  || { echo "make sim: figures missing from $(SIM_FOLDER)/post.log"; exit 1; }
	$(PYTHON) scripts/plot_datasheet.py search $(SIM_FOLDER) build/sim_search.png \
	  --commit "$$(git rev-parse --short HEAD)"

# Project's own tests
test:
	$(PYTHON) -m pytest -q tests

# Build from source, test, then sign off every configuration, side by side: the whole circuit on
# every core, the drawn core's few runs on one beside it. Each run's CPU time goes in its log's
# last line (build/check/NAME.time)
CORES ?= $(shell nproc)
check: all test
	@mkdir -p build/check
	@runs=""; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  name=$$(basename $$config .toml); \
	  case $$name in captrim) cores=$(CORES);; *) cores=1;; esac; \
	  echo "signoff run $$config -j $$cores, log in build/check/$$name.log"; \
	  /usr/bin/time -f "$$name: %U s user, %S s system, %e s wall" -o build/check/$$name.time \
	    signoff run $$config -j $$cores > build/check/$$name.log 2>&1 & runs="$$runs $$!:$$name"; \
	done; \
	status=0; \
	for run in $$runs; do \
	  wait $${run%%:*} || status=1; \
	  echo "== signoff run signoff/$${run#*:}.toml"; \
	  cat build/check/$${run#*:}.log; \
	done; \
	echo "CPU time of each configuration's run:"; \
	for run in $$runs; do tail -1 build/check/$${run#*:}.time; done; \
	echo "Open items (signoff/pending):"; \
	cat signoff/pending; \
	exit $$status

clean:
	rm -rf build

# Logic build rules
-include rtl/rtl.mk

# Maximum step and integration method against a 1 ps run, whole analog top at tt
# Run with make -j2 to keep both sets side by side
step-compare: step-gear step-trap

step-gear:
	signoff sim signoff/captrim.toml sense --corner tt --at tmax=1p,2p,4p --at trap=0 -j 3 --out build/step_gear

step-trap:
	signoff sim signoff/captrim.toml sense --corner tt --at tmax=4p,5p,6p,8p --at trap=1 -j 4 --out build/step_trap

# Trim bank schematic, written by its generator with the floorplan's wire loads
cap-bank:
	$(PYTHON) layout/gen_cap_bank.py xschem/cap_bank.sch

# Bank array floorplan: unit pitch, strip and line lengths, and the wire load of each node
floorplan:
	$(PYTHON) layout/floorplan.py doc/floorplan.md

# CPU time and peak memory of each bench at tt and of the search at slow, four runs at a time
run-cost: all
	$(PYTHON) scripts/run_cost.py 4

# Comparator input at each strobe of a search at slow with 5 fF
settle-plot: all
	signoff sim signoff/captrim.toml search --corner slow --samples 0 --at csb=5e-15 --out build/settle
	$(PYTHON) benches/plot_settling.py build/settle/spec/search/slow_csb_5e-15 doc/search_settling.png

# Records outside CI: each runs signoff sim on a configuration in records/ and copies signoff's table
# into its doc under the command and the commit. signoff sim exits 1 when a row misses (the doc shows
# it); any other exit, no table or a row not measured (a failed run) fails the target, doc untouched.
# A small trial: make lock-range RECORD_RUNS=/tmp/r RECORD_DOCS=/tmp/r RECORD_OPTIONS='--corner tt'
RECORD_RUNS ?= build/records
RECORD_DOCS ?= doc
RECORD_CORES ?= 8
RECORD_OPTIONS ?=

# $(call record,TARGET,PREFIX): runs PREFIX_CMD, then writes PREFIX_DOC titled PREFIX_TITLE with PREFIX_NOTE
define record
	@mkdir -p $(RECORD_RUNS) $(RECORD_DOCS)
	@commit="$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- || echo ', tree dirty')"; \
	echo "$(strip $($(2)_CMD))"; echo "log in $(RECORD_RUNS)/$(1).log"; \
	$(strip $($(2)_CMD)) > $(RECORD_RUNS)/$(1).log 2>&1; code=$$?; \
	$(PYTHON) scripts/record_doc.py --runs $(RECORD_RUNS)/$(1) --exit $$code --command "$(strip $($(2)_CMD))" \
	  --commit "$$commit" --title "$($(2)_TITLE)" --target $(1) --values --note "$($(2)_NOTE)" \
	  $(RECORD_DOCS)/$($(2)_DOC)
endef

# Corner crossings: each block's shortest bench at four crossed corners, no mismatch (about 10 minutes)
CROSSINGS_BENCHES ?= bank trim swing vdev bias pd comp lock
CROSSINGS_CMD = signoff sim records/crossings.toml $(CROSSINGS_BENCHES) --samples 0 -j $(RECORD_CORES) \
  --out $(RECORD_RUNS)/crossings $(RECORD_OPTIONS)
CROSSINGS_DOC = crossings.md
CROSSINGS_TITLE = Corner crossings
CROSSINGS_NOTE = Each block's shortest bench, without mismatch, at the locked corners and at three crossed \
  ones that records/crossings.toml adds: ff_70c_108 (ff MOS, bcs passives, 1.08 V, 70 C), ss_bcs (ss MOS, bcs \
  passives, 1.08 V, 70 C) and ff_wcs (ff MOS, wcs passives, 1.32 V, 0 C). The locked cold corner (ss MOS, wcs \
  passives, 1.08 V, 0 C) is the fourth crossing. Rows with no corners list are judged at every corner; rows \
  that name theirs are re-stated as stretch rows at the four crossings, as are the lock bench's figures.
crossings: all
	$(call record,crossings,CROSSINGS)

# Mismatch at the other corners: the 8 samples of the CI's tt run at slow and fast, 0 fF (about 20 minutes);
# cold's are the first 8 of the spread record's 30
MISMATCH_CMD = signoff sim records/mismatch_corners.toml search --corner slow,fast -j $(RECORD_CORES) \
  --out $(RECORD_RUNS)/mismatch-corners $(RECORD_OPTIONS)
MISMATCH_DOC = mismatch_corners.md
MISMATCH_TITLE = Residual under mismatch at every corner
MISMATCH_NOTE = The search bench with its locked rows moved to slow and fast, where the 8 mismatch samples \
  of the CI's tt run (residual_mismatch) are drawn again with 0 fF (records/mismatch_corners.toml). The \
  locked residual row gives each corner's run without mismatch. The same 8 samples at cold are the first 8 of \
  the 30 in doc/mismatch_spread.md, and those at tt are the CI's.
mismatch-corners: all
	$(call record,mismatch-corners,MISMATCH)

# Spread under mismatch: 30 samples at tt and at cold, 0 fF, mean and 3 sigma (about an hour)
SPREAD_CMD = signoff sim records/mismatch_spread.toml search -j $(RECORD_CORES) \
  --out $(RECORD_RUNS)/mismatch-spread $(RECORD_OPTIONS)
SPREAD_DOC = mismatch_spread.md
SPREAD_TITLE = Spread of the residual under mismatch
SPREAD_NOTE = The search bench with its locked rows, and 30 mismatch samples at tt and at cold with 0 fF \
  (records/mismatch_spread.toml). The aim is the mean +- 3 sigma of the residual within +-10 deg; a 3 sigma \
  row gives the mean - 3 sigma as least and the mean + 3 sigma as greatest.
mismatch-spread: all
	$(call record,mismatch-spread,SPREAD)

# The tone away from the detector: tt with the tone 10 MHz off, fast with the typical tone (about 15 minutes)
TONE_TYPICAL ?=
TONE_CMD = signoff sim records/tone_cases.toml search --samples 0 -j $(RECORD_CORES) \
  $(if $(TONE_TYPICAL),-D tone_typical=$(TONE_TYPICAL) )--out $(RECORD_RUNS)/tone-cases $(RECORD_OPTIONS)
TONE_DOC = tone_cases.md
TONE_TITLE = The tone away from the detector
TONE_NOTE = The search bench with its locked rows (the residual at tt with 0 fF is the run with the tone at \
  the detector's own frequency), with the tone 10 MHz above and below the detector's free-running frequency \
  at tt, and at fast with the tone held at the typical detector frequency (tone_typical in \
  records/tone_cases.toml). lock_det_ppm and lock_ref_ppm are each oscillator's mean frequency against the \
  tone over the last 5 ns of the zero window: a few ppm is locked, hundreds or more is beating.
tone-cases: all
	$(call record,tone-cases,TONE)

# Lock range and sensitivity from the sense bench at every corner, 120 ns prefix (about 6 minutes)
LOCK_RANGE_CMD = signoff sim records/lock_range.toml sense --samples 0 -j $(RECORD_CORES) \
  --out $(RECORD_RUNS)/lock-range $(RECORD_OPTIONS)
LOCK_RANGE_DOC = lock_range.md
LOCK_RANGE_TITLE = Lock range and sensitivity at every corner
LOCK_RANGE_NOTE = The sense bench at every corner with a 120 ns prefix (records/lock_range.toml), against \
  the 70 ns of the CI's run at tt: with 70 ns the oscillators have not started at slow or cold. The plan's \
  window for the lock range is 28 to 45 MHz over corners (R10); no locked row holds it. f_lock_mhz is K \
  over the phase slope at the centre (R11), with K (k_khz_per_af) the detector's free-running shift across \
  the +500 aF step, at the code the deck finds.
lock-range: all
	$(call record,lock-range,LOCK_RANGE)

# Records on the Adler pair model: at each corner the model bench's block runs give the model's
# parameters, which take cores of their own, so MODEL_JOBS corners run at a time. MODEL_PARAMS=--params=FILE
# runs on a parameter file instead; signoff then measures no row (the command never reads the circuit),
# so the target fails and writes no doc.
.PHONY: tone-scan residual-draws
MODEL_JOBS ?= 2
MODEL_PARAMS ?=

# The model bench at every corner: agreement, lock range and phase over the whole lock range (linearity)
LINEARITY_CMD = signoff sim records/linearity.toml model --samples 0 -j $(MODEL_JOBS) \
  --out $(RECORD_RUNS)/linearity $(RECORD_OPTIONS)
LINEARITY_DOC = linearity.md
LINEARITY_TITLE = The model at every corner: agreement, lock range and linearity
LINEARITY_NOTE = The model bench (model/model_bench.py) at every corner (records/linearity.toml): its \
  block runs on the extracted pair, the Adler model fitted to them, the model against the transistors over \
  -500 to +500 aF, and the model alone over the detector's whole sense lock range with the tone at the \
  detector's free-running frequency (phase_edge_* at 98 % of the way to each edge). linear_half_span_af is \
  the half-span about the centre within which the phase stays within 1 deg of the centre's straight line.
.PHONY: linearity
linearity: all
	$(call record,linearity,LINEARITY)

# The user's tone scan from 300 MHz below the detector in 10 MHz steps, at every corner, 0 and 5 fF
TONE_SCAN_CMD = signoff sim records/tone_scan.toml tone_scan --samples 0 -j $(MODEL_JOBS) \
  $(if $(MODEL_PARAMS),-D model_params=$(MODEL_PARAMS) )--out $(RECORD_RUNS)/tone-scan $(RECORD_OPTIONS)
TONE_SCAN_DOC = tone_scan.md
TONE_SCAN_TITLE = Tone scan on the model
TONE_SCAN_NOTE = The Adler pair model with the parameters of the model bench's block runs at each corner \
  (records/tone_scan.toml, model/tone_scan.py). From 300 MHz below the detector's free-running frequency \
  the tone steps up by 10 MHz, and each tone gets a fresh search (reset, then the whole search, as \
  rtl/sar_trim.sv sequences it). VPH is DC when its swing over 400 ns, from 100 ns after DONE, stays below \
  5 % of the multiplier gain in volts per radian, and beats otherwise. The span of tones with VPH DC ends \
  at the first beating tone above it, and both its edges are halved down to 0.25 MHz. The tone is then set \
  at the span's centre and searched again. Tones are given from the detector's free-running frequency with \
  its sensing baseline, 0 and 5 fF from one fit (figures _0ff and _5ff), the 5 fF as a 5000 aF change at the fitted K.
tone-scan: all
	$(call record,tone-scan,TONE_SCAN)

# The residual over 200 mismatch draws at tt and cold
DRAWS_CMD = signoff sim records/residual_draws.toml residual_draws --samples 0 -j $(MODEL_JOBS) \
  $(if $(MODEL_PARAMS),-D model_params=$(MODEL_PARAMS) )--out $(RECORD_RUNS)/residual-draws $(RECORD_OPTIONS)
DRAWS_DOC = residual_draws.md
DRAWS_TITLE = Residual over mismatch draws on the model
DRAWS_NOTE = The Adler pair model with the parameters of the model bench's block runs at tt and cold \
  (records/residual_draws.toml, model/residual_draws.py), 200 draws with numpy's default_rng and seed \
  20261223, the same draws at both corners, each searched once with the tone at the detector's free-running \
  frequency. Each draw holds a multiplier output offset (sigma 0.655 mV, from the README's multiplier offset \
  row, -2.09 to +1.84 mV at 3 sigma), a comparator input offset (sigma 0.787 mV, from its row, 2.36 mV at 3 \
  sigma), a free-running offset between the tanks from the devices (sigma 500 ppm, offset_before_trim of the \
  16 samples at slow and fast in doc/mismatch_corners.md) and from the inductors (1 % of L taken as 3 sigma, \
  an assumption), and a step error for each bank cell (the plan's 0.09 LSB sigma at the 31 to 32 step, units \
  drawn one by one, an assumption, since no bank run under mismatch exists). Cold uses the same sigmas. The low \
  and high figures are the residual's mean less and plus 3 sigma over the draws that lock.
residual-draws: all
	$(call record,residual-draws,DRAWS)

# The datasheet's plots at tt (doc/datasheet_*.png), each from a signoff sim run in build/datasheet/BENCH
# (log beside it) and titled with its bench, run, netlist and commit by scripts/plot_datasheet.py: the search
# at 0 fF, the bank and trim benches (frequency against code) and the swing bench. The search (about
# 10 minutes) runs beside the other three, two simulations at a time. A run that misses a row (exit 1) is
# still plotted; any other exit fails the target. datasheet-phase plots the model bench's phase against
# the transistors' from its own run.
.PHONY: datasheet-plots datasheet-phase
DATASHEET_RUNS ?= build/datasheet
DATASHEET_COMMIT = $(shell git rev-parse --short HEAD)$(shell git diff --quiet HEAD -- . ':!doc/datasheet_*.png' || echo ', tree dirty')
# $(call datasheet_sim,BENCH,OPTIONS): one bench at tt without mismatch into a fresh run folder
datasheet_sim = rm -rf $(DATASHEET_RUNS)/$(1); \
  echo "signoff sim signoff/captrim.toml $(1) --corner tt --samples 0 $(2) --out $(DATASHEET_RUNS)/$(1)"; \
  signoff sim signoff/captrim.toml $(1) --corner tt --samples 0 $(2) --out $(DATASHEET_RUNS)/$(1) \
    > $(DATASHEET_RUNS)/$(1).log 2>&1; code=$$?; tail -n 3 $(DATASHEET_RUNS)/$(1).log; \
  [ $$code -le 1 ] || { echo "signoff sim $(1) exited $$code, log in $(DATASHEET_RUNS)/$(1).log"; false; }

datasheet-plots: all
	@mkdir -p $(DATASHEET_RUNS) doc
	@( $(call datasheet_sim,search,--at csb=0) ) & search=$$!; \
	( $(call datasheet_sim,bank,) ) && ( $(call datasheet_sim,trim,) ) && ( $(call datasheet_sim,swing,) ); \
	status=$$?; wait $$search || status=1; exit $$status
	$(PYTHON) scripts/plot_datasheet.py search $(DATASHEET_RUNS)/search/spec/search/tt_csb_0.0 \
	  doc/datasheet_search.png --commit "$(DATASHEET_COMMIT)"
	$(PYTHON) scripts/plot_datasheet.py trim $(DATASHEET_RUNS)/bank/spec/bank/tt $(DATASHEET_RUNS)/trim/spec/trim/tt \
	  doc/datasheet_trim.png --commit "$(DATASHEET_COMMIT)"
	$(PYTHON) scripts/plot_datasheet.py swing $(DATASHEET_RUNS)/swing/spec/swing/tt doc/datasheet_swing.png \
	  --commit "$(DATASHEET_COMMIT)"

datasheet-phase: all
	@mkdir -p $(DATASHEET_RUNS) doc
	@$(call datasheet_sim,model,)
	$(PYTHON) scripts/plot_datasheet.py phase $(DATASHEET_RUNS)/model/spec/model/tt doc/datasheet_phase.png \
	  --commit "$(DATASHEET_COMMIT)"
# Noise estimate: the noise bench and the multiplier's bench at tt through records/noise.toml
# (about 3 minutes on 2 cores), then benches/noise_estimate.py turns signoff's values into
# doc/noise.md. The lock range is the sense bench's at tt (doc/lock_range.md, 8872bbf) and the
# sensitivity the CI's at tt (README, c2c0b6a). signoff sim exits 1 when a row misses; any
# other exit fails the target, doc untouched
.PHONY: noise
NOISE_LOCK_MHZ ?= 33.645
NOISE_SENS_DEG ?= 0.0344
NOISE_CMD = signoff sim records/noise.toml noise pd --corner tt --samples 0 -j 2 \
  --out $(RECORD_RUNS)/noise $(RECORD_OPTIONS)
noise: all
	@mkdir -p $(RECORD_RUNS) $(RECORD_DOCS)
	@commit="$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- || echo ', tree dirty')"; \
	echo "$(strip $(NOISE_CMD))"; echo "log in $(RECORD_RUNS)/noise.log"; \
	$(strip $(NOISE_CMD)) > $(RECORD_RUNS)/noise.log 2>&1; code=$$?; \
	if [ $$code -gt 1 ]; then echo "signoff sim exited $$code: see $(RECORD_RUNS)/noise.log"; exit 1; fi; \
	$(PYTHON) benches/noise_estimate.py estimate --values $(RECORD_RUNS)/noise/spec/values.csv \
	  --table $(RECORD_RUNS)/noise/spec/table.md --f-lock-mhz $(NOISE_LOCK_MHZ) --sens-deg $(NOISE_SENS_DEG) \
	  --command "$(strip $(NOISE_CMD))" --commit "$$commit" $(RECORD_DOCS)/noise.md
