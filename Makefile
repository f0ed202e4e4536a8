# pigment-lock build and verification

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEM_RC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
MAGIC_RC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
CONFIG := signoff/pigment_lock.toml

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))

.PHONY: all deps netlist rtl layout symbols test pytest signoff typ corners clean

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

# drawn cells: one Magic script each, run in build/layout, which writes CELL.gds there
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../$< < /dev/null > $*.log 2>&1
	@test -s $@ || { echo "layout of $* wrote no GDS, see build/layout/$*.log"; exit 1; }

rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

deps:
	python3 -m pip install -q -r requirements.txt

test: pytest signoff

pytest: deps
	python3 -m pytest -q

# every configuration, whole; only a last line of SIGNOFF PASS is signed off. The drawn cells'
# configurations take about 10 minutes on two cores and run beside the macro's, whose closed
# loops set the wall time, so the macro's takes every core; each log is printed when its run
# ends.
MAIN_JOBS ?= $(shell nproc)
CELL_CONFIGS := $(filter-out $(CONFIG),$(CONFIGS))

signoff: netlist rtl layout
	@mkdir -p build/logs
	@( for config in $(CELL_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    signoff run -j 2 $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status; \
	  done ) & cells=$$!; \
	echo "== signoff run $(CONFIG)"; \
	signoff run -j $(MAIN_JOBS) $(CONFIG); status=$$?; \
	wait $$cells; \
	for config in $(CELL_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/logs/$$name.log; \
	  test "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 || status=1; \
	done; exit $$status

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
	  cp build/signoff/typ_$$bench/spec/$$bench/tt/$${bench}_phase*.txt runs/typ/ || status=1; \
	done; exit $$status

# cold-start closed loops at +8 and -8 degrees of LO error at every corner and one at tt with
# the calibration tone 6 dB weaker, the headroom sweep at slow_cold, the track switches at
# every corner, and the loop bench's closed loop from -8 degrees at slow_cold and fast_hot,
# which CI leaves out; NAME:BENCH:CORNER:SETTINGS, settings joined by +, one thread a run
LOOP_CASES := tt_plus8:acquire:tt:lo_err=8 tt_minus8:acquire:tt:lo_err=-8 \
  slow_cold_plus8:acquire:slow_cold:lo_err=8 slow_cold_minus8:acquire:slow_cold:lo_err=-8 \
  fast_hot_plus8:acquire:fast_hot:lo_err=8 fast_hot_minus8:acquire:fast_hot:lo_err=-8 \
  tt_weak_tone:acquire:tt:lo_err=8+rf_amp=0.15
SWEEP_CASES := headroom_slow_cold:headroom:slow_cold: track_switch_tt:track_switch:tt: \
  track_switch_slow_cold:track_switch:slow_cold: track_switch_fast_hot:track_switch:fast_hot:
RESIDUAL_CASES := slow_cold_minus8_loop:loop:slow_cold:lo_err=-8+cal_cycles=32 \
  fast_hot_minus8_loop:loop:fast_hot:lo_err=-8+cal_cycles=32
CORNER_TSTOP := 4.5u
JOBS ?= $(shell nproc)

corners: deps netlist rtl layout
	@mkdir -p runs/corners
	@printf '%s\n' $(RESIDUAL_CASES) $(LOOP_CASES) $(SWEEP_CASES) | xargs -P $(JOBS) -I{} bash -c \
	  'IFS=: read -r name bench corner settings <<< "{}"; at=(); \
	  if [ "$$bench" = acquire ]; then at=(--at tstop=$(CORNER_TSTOP)); fi; \
	  for setting in $${settings//+/ }; do at+=(--at $$setting); done; \
	  signoff sim $(CONFIG) $$bench --corner $$corner --samples 0 -j 1 "$${at[@]}" \
	    --out build/corners/$$name > runs/corners/$$name.txt 2>&1; \
	  for table in acquire_phase headroom loop_phase_minus8; do \
	    cp build/corners/$$name/spec/$$bench/*/$$table.txt runs/corners/$${name}_$$table.txt 2>/dev/null; \
	  done; true'
	python3 benches/corners_summary.py runs/corners $(foreach case,$(LOOP_CASES),$(firstword $(subst :, ,$(case)))) \
	  -- $(foreach case,$(SWEEP_CASES),$(firstword $(subst :, ,$(case)))) \
	  -- $(foreach case,$(RESIDUAL_CASES),$(firstword $(subst :, ,$(case))))

clean:
	rm -rf build
