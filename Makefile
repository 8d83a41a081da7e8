# WAKELOCK-CAPTRIM build and checks

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON ?= python3

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlists sim test check clean step-compare step-gear step-trap cap-bank floorplan run-cost settle-plot mismatch-corners tone-cases lock-range crossings

all: netlists rtl

# Netlist each leaf cell as a subcircuit
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile xschem/xschemrc -n -s -q -x \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# Whole-circuit search at the typical corner
sim: all
	signoff sim signoff/captrim.toml search --corner tt

# Project's own tests
test:
	$(PYTHON) -m pytest -q tests

# Build from source, test, then sign off every configuration, side by side
check: all test
	@mkdir -p build/check
	@runs=""; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config, log in build/check/$$name.log"; \
	  signoff run $$config > build/check/$$name.log 2>&1 & runs="$$runs $$!:$$name"; \
	done; \
	status=0; \
	for run in $$runs; do \
	  wait $${run%%:*} || status=1; \
	  echo "== signoff run signoff/$${run#*:}.toml"; \
	  cat build/check/$${run#*:}.log; \
	done; \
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
	$(PYTHON) scripts/gen_cap_bank.py xschem/cap_bank.sch

# Bank array floorplan: unit pitch, strip and line lengths, and the wire load of each node
floorplan:
	$(PYTHON) scripts/floorplan.py doc/floorplan.md

# CPU time and peak memory of each bench at tt and of the search at slow, four runs at a time
run-cost: all
	$(PYTHON) scripts/run_cost.py 4

# Comparator input at each strobe of a search at slow with 5 fF
settle-plot: all
	signoff sim signoff/captrim.toml search --corner slow --samples 0 --at csb=5e-15 --out build/settle
	$(PYTHON) scripts/plot_settling.py build/settle/spec/search/slow_csb_5e-15 doc/search_settling.png

# Mismatch at every corner, outside CI: the 8 samples of the CI's tt run, at slow, cold and fast.
# signoff sim exits 1 here because no sensitivity row reads a 0 fF run; each run's own figures are judged
MISMATCH_CMD = signoff sim signoff/captrim.toml search --corner slow,cold,fast --samples 8 --at csb=0 -j 4 --out build/mismatch_corners
mismatch-corners: all
	$(MISMATCH_CMD) > build/mismatch_corners.log 2>&1 || echo "signoff sim exited $$?; each run is judged below"
	$(PYTHON) scripts/record_runs.py --runs build/mismatch_corners/spec/search --out doc/mismatch_corners.md \
	  --title "Residual under mismatch at every corner" --target mismatch-corners --command "$(MISMATCH_CMD)" \
	  --figures code,null_code,code_error_lsb,residual_deg,offset_pre_ppm,lock_det_ppm,lock_ref_ppm \
	  --limit residual_deg=-10:10 \
	  --note "Each corner's first row is its run without mismatch; samples 1 to 8 are the draws that CI runs at tt (residual_mismatch)."

# The tone away from the detector, outside CI: tt at 10 MHz off, and fast at the typical tone
tone-cases: all
	$(PYTHON) scripts/tone_cases.py doc/tone_cases.md

# Lock range and sensitivity at every corner from the sense bench, outside CI (R10: f_L 28 to 45 MHz)
LOCK_RANGE_CMD = signoff sim signoff/captrim.toml sense --corner tt,slow,cold,fast --at tpre=120n -j 4 --out build/lock_range
lock-range: all
	$(LOCK_RANGE_CMD) > build/lock_range.log 2>&1 || echo "signoff sim exited $$?; each run is judged below"
	$(PYTHON) scripts/record_runs.py --runs build/lock_range/spec/sense --out doc/lock_range.md \
	  --title "Lock range and sensitivity at every corner" --target lock-range --command "$(LOCK_RANGE_CMD)" \
	  --figures f_det_mhz,code,null_code,residual_zero_deg,sens_deg_per_af,k_khz_per_af,f_lock_mhz,sens_asym_pct \
	  --limit f_lock_mhz=28:45 \
	  --note "The plan's window for the sense lock range is 28 to 45 MHz over corners (R10); no row of the specification holds it. f_lock_mhz is K over the phase slope at the centre (R11), with K taken from the detector's free-running shift across the +500 aF step, at the code the deck finds. The prefix is 120 ns here, against the 70 ns of the CI's run at tt: with 70 ns the sense bench's oscillators had not started at slow (2 mV at 60 ns) or cold (none at 70 ns), and both runs failed; they reach full swing by 100 ns."

# Corner crossings, outside CI: each block's shortest bench at four crossed corners, recorded in
# doc/crossings.md (about 17 minutes on 2 cores). Exits 1 on a failed run or a missed binding row
crossings: all
	$(PYTHON) scripts/crossings.py
