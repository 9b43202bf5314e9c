# flow: the logic takes 2.3..3.4 mW against a 0.4 mW budget (open)

**What failed.** The routed khutap_ctl reads 2.34 mW at slow (ss_100C_1v60) and 3.40 mW at fast
(ff_n40C_1v95) in the flow's report_power with its default activity, clk_ctl at 100 MHz
(`signoff sim build/flow_work/flow.toml flow --out build/flow_work/sim`, which runs
`python3 flow/run.py`: ORFS on sky130hd). architecture.md gives the logic 0.4 mW at tt.
tt is not among the flow's corners; it lies between the two.

**Cause.** 214 flip-flops (207 dfrtp_1, 6 dfstp_1, one dfrtp_4) and a clock tree of 32 buffers
and 14 inverters run on a free clock. At fast the flops take 1.38 mW and the tree 1.09 mW, 2.5 of the 3.4, every
clk_ctl edge whatever the data do: 115 fJ a flop a cycle. 0.4 mW at 100 MHz allows 19 fJ a flop
a cycle for everything. The combinational 0.93 mW follows the default 0.1 activity.

**Status.** Not fixed: rtl/ and the budget are outside the flow. Options: gate the clock of the
band search, SAR and vote registers outside their states (the kit's dlclkp), or run clk_ctl
slower in TRACK. Either needs the RTL and the logic bench rerun. With the logic at 2.3..3.4 mW
the plan's 7.6 mW becomes 9.5..10.6 mW, over the specification's 8 mW.
