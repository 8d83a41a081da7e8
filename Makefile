# WAKELOCK-CAPTRIM build and checks

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON ?= python3

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlists sim test check clean step-compare cap-bank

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

# Build from source, test, then sign off every configuration
check: all test
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build

# Logic build rules
-include rtl/rtl.mk

# Maximum step and integration method against a 1 ps run, oscillator pair locked at tt
step-compare:
	signoff sim signoff/captrim.toml lock --corner tt --at tmax=1p,2p,4p --at trap=0,1 -j 6 --out build/step_compare

# Trim bank schematic, written by its generator
cap-bank:
	$(PYTHON) scripts/gen_cap_bank.py xschem/cap_bank.sch
