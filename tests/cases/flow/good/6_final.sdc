current_design khutap_ctl
create_clock -name clk_ctl -period 10.0000 [get_ports {clk_ctl}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
