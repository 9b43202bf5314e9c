# Logic through the kit's stock OpenROAD flow, included from the top Makefile.
FLOW_WORK  ?= build/flow_work
FLOW_CORES ?= 2

.PHONY: flow

# routed khutap_ctl at slow and fast, its power at tt; prints setup_slack_ns, hold_slack_ns,
# violations, power_mw (tt)
flow:
	@mkdir -p $(FLOW_WORK)
	FLOW_CORES=$(FLOW_CORES) python3 flow/run.py --work $(FLOW_WORK)/orfs
