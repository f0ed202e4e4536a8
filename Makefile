# pigment-lock build and verification

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEM_RC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CONFIG := signoff/pigment_lock.toml

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))

.PHONY: all deps netlist rtl symbols test pytest signoff typ clean

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYP_BENCHES := acquire loop

all: netlist rtl

netlist: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEM_RC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $<
	@grep -q '^\.subckt $*\b' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

# symbols are generated from the schematics' pins and committed
symbols:
	@mkdir -p $(HOME)/.xschem
	cd xschem && for sch in *.sch; do \
	  rm -f $${sch%.sch}.sym; \
	  xschem -n -q -x --rcfile $(XSCHEM_RC) --tcl 'set undo_type memory' --command "make_symbol $$sch" $$sch || exit 1; \
	done

rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

deps:
	python3 -m pip install -q -r requirements.txt

test: pytest signoff

pytest: deps
	python3 -m pytest -q

# every configuration, whole; only a last line of SIGNOFF PASS is signed off
signoff: netlist rtl
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# one bench at one corner while designing: make sim BENCH=detector CORNER=tt
CORNER ?= tt
sim: netlist rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# acquisition and closed loop at the typical corner, the same runs as CI's, side by side,
# recorded under runs/typ with their per-cycle phases
typ: deps netlist rtl
	@mkdir -p runs/typ
	@pids=""; for bench in $(TYP_BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner tt --samples 0 --out build/signoff/typ_$$bench \
	    > runs/typ/$$bench.txt 2>&1 & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for bench in $(TYP_BENCHES); do \
	  cat runs/typ/$$bench.txt; \
	  cp build/signoff/typ_$$bench/spec/$$bench/tt/$${bench}_phase.txt runs/typ/ || status=1; \
	done; exit $$status

clean:
	rm -rf build
