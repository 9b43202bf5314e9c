# khutap: build, main job and tests. `make` builds everything from source.
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCH := $(wildcard xschem/*.sch)
LEAF := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCH))

.PHONY: all xschem
all: xschem

xschem: $(LEAF)

# top cell written as a .subckt for blocks/*.spice
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	@echo "netlist $<"
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/xschem $< >build/xschem/$*.log 2>&1 || { cat build/xschem/$*.log; exit 1; }
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# ---- layout: vcdl in Magic with the kit's device generators; GDS and .mag stay in build/layout
.PHONY: layout
layout:
	@mkdir -p build/layout
	@rm -f build/layout/*.mag build/layout/vcdl.gds
	@cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  $(CURDIR)/layout/vcdl.tcl >vcdl.log 2>&1 </dev/null
	@test -s build/layout/vcdl.gds || { tail -20 build/layout/vcdl.log; echo "magic wrote no vcdl.gds"; exit 1; }

# ---- main job: the whole transistor loop (benches/lock.toml), one corner or three side by side --
CORNER ?= tt
FIN_MHZ ?= 800
DUTY_IN ?= 40
LOCK_NAME := $(CORNER)_$(FIN_MHZ)_$(DUTY_IN)
.PHONY: lock lock-corners plots
lock: all
	@python3 benches/lock_job.py --corner $(CORNER) --fin-mhz $(FIN_MHZ) --duty-in $(DUTY_IN) \
	  --out build/lock/$(LOCK_NAME) --plot build/plots/lock_$(LOCK_NAME).png

# tt, ss_hot and ff_cold at once (three ngspice, ~40 minutes), one row a corner, failures too
lock-corners: all
	@python3 benches/lock_job.py --corners tt ss_hot ff_cold --fin-mhz $(FIN_MHZ) --duty-in $(DUTY_IN) \
	  --out build/lock --csv doc/lock_corners.csv

# committed plots: the tt run of `make lock` (made first if missing), the drawn line
plots: layout
	@test -f build/lock/tt_800_40.signoff.log || $(MAKE) lock CORNER=tt FIN_MHZ=800 DUTY_IN=40
	python3 benches/plot_lock.py build/lock/tt_800_40 doc/plots/lock_tt.png "tt, 800 MHz, 40 % input duty"
	python3 layout/plot.py build/layout/vcdl.gds doc/plots/layout_vcdl.png

# ---- tests: everything from source, pytest, every signoff configuration --------
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# one job over the cores: signoff's faults stage splits -j among khutap.toml's three faults
# (9 // 3 = 3 each), so the pump-mirror fault's six model runs take two rounds, not three
JOBS ?= $(shell echo $$(( $$(nproc) + 1 )))
.PHONY: test pytest signoff
# pytest beside signoff (one core against signoff's eight); its log is printed when both end
test: all rtl-check cosim-smoke layout
	@mkdir -p build; rm -f build/pytest.status; \
	( python3 -m pytest -q tests >build/pytest.log 2>&1; echo $$? >build/pytest.status ) & \
	$(MAKE) --no-print-directory signoff; status=$$?; wait; \
	echo "---- pytest ----"; cat build/pytest.log; \
	echo "---- signoff/pending: what is not yet met or built ----"; cat signoff/pending; \
	test $$status -eq 0 && test "$$(cat build/pytest.status)" = 0

pytest: all
	python3 -m pytest -q tests

# khutap on every core, printed as it runs; the drawn line's configuration beside it on one core
# (its DRC, LVS and three line runs), printed after
SIDE := signoff/vcdl.toml
signoff: all layout
	@mkdir -p build; rm -f build/signoff-side.status; \
	( signoff run $(SIDE) -j 1 >build/signoff-side.log 2>&1; echo $$? >build/signoff-side.status ) & \
	status=0; for config in $(filter-out $(SIDE),$(CONFIGS)); do \
	  echo "---- signoff run $$config ----"; \
	  signoff run $$config -j $(JOBS) || status=1; \
	done; wait; \
	echo "---- signoff run $(SIDE) ----"; cat build/signoff-side.log; \
	test "$$(cat build/signoff-side.status)" = 0 || status=1; \
	exit $$status

include tb/logic.mk
include flow/flow.mk

# the corrector's s curve and pol-flip runt with eight mismatch samples at three corners,
# outside CI (hours of one core); the trim itself is the dcc bench in signoff/khutap.toml
.PHONY: dcc-bench
dcc-bench: all
	signoff sim benches/dcc.toml dcc_curve -j $(shell nproc) --out build/dcc-bench

# the line and the window comparator at the crossings ss_cold and ff at 1.89 V, 105 C, outside CI;
# its rows are judged and printed, failures too (benches/crossings.toml)
.PHONY: crossings
crossings: all layout
	signoff run benches/crossings.toml --only spec -j 3

# tap spacing at tt and ss_hot over 24 mismatch draws each, outside CI (about 15 minutes on 8 cores); its row is
# judged and printed, failures too (benches/spacing.toml)
.PHONY: spacing
spacing: all layout
	signoff run benches/spacing.toml --only spec -j $(shell nproc)
