# Logic targets, included from the top Makefile.
LOGIC_WORK := build/work/logic
LOGIC_PKG  := rtl/khutap_pkg.sv
LOGIC_SRC  := $(LOGIC_PKG) $(filter-out $(LOGIC_PKG),$(sort $(wildcard rtl/*.sv)))
LOGIC_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

.PHONY: logic-bench rtl-check cosim-smoke

# reset test and cocotb cases; prints failures, unknown_outputs, trim_fail_flagged, false_lock_rejected
logic-bench:
	@mkdir -p $(LOGIC_WORK)
	python3 tb/run_logic.py --work $(LOGIC_WORK)

# Icarus compiles it; Yosys (read_slang) maps it to sky130_fd_sc_hd with no latch
rtl-check:
	@mkdir -p $(LOGIC_WORK)
	iverilog -g2012 -Wall -s khutap_ctl -o $(LOGIC_WORK)/khutap_ctl.vvp $(LOGIC_SRC)
	iverilog -g2012 -s khutap_cosim -o $(LOGIC_WORK)/khutap_cosim $(LOGIC_SRC) tb/cosim/khutap_cosim.sv
	yosys -q -l $(LOGIC_WORK)/synth.log -p "read_liberty -lib $(LOGIC_LIB); \
	  read_slang --top khutap_ctl $(LOGIC_SRC); \
	  proc; select -assert-none t:\$$dlatch t:\$$adlatch t:\$$dlatchsr; \
	  synth -top khutap_ctl -flatten; check -assert; select -assert-none t:\$$_DLATCH_* t:\$$_DLATCHSR_*; \
	  dfflibmap -liberty $(LOGIC_LIB); abc -liberty $(LOGIC_LIB); opt_clean; \
	  select -assert-none t:\$$_*; stat -liberty $(LOGIC_LIB)"
	@grep -E "Chip area|cells$$" $(LOGIC_WORK)/synth.log | tail -2

# d_cosim: the strapped top in ngspice through bridges (band 2, trim 0x15a)
cosim-smoke:
	@mkdir -p $(LOGIC_WORK)/cosim
	iverilog -g2012 -s khutap_cosim -Pkhutap_cosim.STRAP=1 -Pkhutap_cosim.STRAP_BAND=2 \
	  -Pkhutap_cosim.STRAP_TRIM=346 -o $(LOGIC_WORK)/cosim/khutap_cosim \
	  $(addprefix $(CURDIR)/,$(LOGIC_SRC)) $(CURDIR)/tb/cosim/khutap_cosim.sv
	@test -s $(LOGIC_WORK)/cosim/khutap_cosim || { echo "cosim-smoke: no khutap_cosim vvp file"; exit 1; }
	cd $(LOGIC_WORK)/cosim && ngspice -b $(CURDIR)/tb/cosim/smoke.cir >smoke.log 2>&1
	@grep -E "^(band|pol|start|t_|state)[a-z_0-9]* +=|^ok" $(LOGIC_WORK)/cosim/smoke.log
	@grep -q "^ok = 1" $(LOGIC_WORK)/cosim/smoke.log
