# khutap_ctl on sky130hd through the stock flow; read with DESIGN_CONFIG from outside $FLOW_HOME.
KHUTAP_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
PDK_ROOT ?= /opt/pdk

export DESIGN_NAME     = khutap_ctl
export DESIGN_NICKNAME = khutap_ctl
export PLATFORM        = sky130hd

# package first, as tb/logic.mk reads it
export VERILOG_FILES = $(KHUTAP_ROOT)/rtl/khutap_pkg.sv \
                       $(filter-out %/khutap_pkg.sv,$(sort $(wildcard $(KHUTAP_ROOT)/rtl/*.sv)))
export SDC_FILE      = $(KHUTAP_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast timed together; synthesis still maps on tt
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 40
# spread for the detailed router: first-pass violations 499 at 0.60 unpadded, 272 here;
# with the padding the placer lifts 0.45 to a uniform 0.70 of the padded area (GPL-0302)
export PLACE_DENSITY    = 0.45
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# clock tree: 30 sinks a clkbuf_4 leaf, no dummy loads; the stock clkbuf_16 tree and its 21
# dummy loads took 0.95 mW of 2.12 at tt (doc/notes/flow-logic-power.md)
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load \
                  -buf_list sky130_fd_sc_hd__clkbuf_4 \
                  -sink_clustering_size 30 -sink_clustering_max_diameter 100

export HOLD_SLACK_MARGIN  = 0.10
export SETUP_SLACK_MARGIN = 0.10
# the flow's only seed (detailed route)
export OR_SEED = 7
