current_design kr_seq
create_clock -name clk_125 -period 8.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk_125}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
