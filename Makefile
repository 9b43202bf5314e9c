# khutap: build, main job and tests. `make` builds everything from source.
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCH := $(wildcard xschem/*.sch)
LEAF := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCH))

.PHONY: all xschem
all: xschem

xschem: $(LEAF)

# One xschem run a leaf cell; the top cell is written as a .subckt so that
# blocks/*.spice can include it.
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/xschem $< >build/xschem/$*.log 2>&1 || { cat build/xschem/$*.log; exit 1; }
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# ---- main job: the transistor loop at tt -------------------------------------
# Runs the loop bench through signoff at the typical corner, prints its figures,
# and plots the lock transient from that run's raw file.
LOCK_OUT := build/lock
.PHONY: lock
lock: all
	signoff sim signoff/khutap.toml loop --corner tt --out $(LOCK_OUT) | tee build/lock.log
	@echo "---- the loop bench's figures (tt, transistor schematic) ----"
	@grep -h " = " $(LOCK_OUT)/spec/loop/*/command.log
	python3 benches/plot_lock.py $(LOCK_OUT) docs/plots/lock_tt.png

# ---- tests: everything from source, pytest, every signoff configuration --------
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)
.PHONY: test pytest signoff
test: all pytest signoff
	@echo "---- signoff/pending: what is not yet met or built ----"
	@cat signoff/pending

pytest: all
	python3 -m pytest -q tests

signoff: all
	@set -e; for config in $(CONFIGS); do \
	  echo "---- signoff run $$config ----"; \
	  signoff run $$config -j $(JOBS); \
	done
