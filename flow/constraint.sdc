# clk_ctl = rx / 8; 100 MHz at most (architecture, div8)
set period 10.0
create_clock -name clk_ctl -period $period [get_ports clk_ctl]
set_clock_uncertainty -setup 0.25 [get_clocks clk_ctl]
set_clock_uncertainty -hold  0.05 [get_clocks clk_ctl]   ;# 0.25 put 110 hold buffers in

# specification's 5 % derate, both corners
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# register bus: driven and sampled by the PHY's clk_ctl logic
set bus_in  [get_ports {addr[*] wdata[*] wen}]
set_input_delay  [expr 0.3 * $period] -clock clk_ctl $bus_in
set_output_delay [expr 0.3 * $period] -clock clk_ctl [get_ports {rdata[*]}]

# analog side: q, qe, ql, ddec, vdec into two-flop synchronisers; rst_n released synchronously
set ana_in [get_ports {q[*] qe ql ddec vdec rst_n}]
set_input_delay  [expr 0.2 * $period] -clock clk_ctl $ana_in
set ana_out [get_ports {pol t[*] bt[*] s[*] preset psel start wsel strobe locked trim_fail no_band state[*]}]
set_output_delay [expr 0.2 * $period] -clock clk_ctl $ana_out

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]
