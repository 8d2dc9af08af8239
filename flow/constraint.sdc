# The platform takes ABC's target period from the first line of this form, so it stays first.
set clk_period 8.0
set io_delay [expr {$clk_period * 0.2}]

# DERATE
# The platform has no derate file, so the derate is set here and carried into the final SDC.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

if {$::env(DESIGN_NAME) eq "kr_top"} {

    # CLOCKS
    # Both clocks come from the one divider chain with rising edges aligned.
    create_clock -name clk_125 -period $clk_period [get_ports clk_125]
    create_clock -name clk_250 -period [expr {$clk_period / 2}] [get_ports clk_250]

    # DEMULTIPLEXER OUTPUTS
    # Assumed delays after the rising edge of clk_250, until the demux_cmos outputs are measured.
    # The first register takes them on the falling edge.
    set_input_delay -max 1.0 -clock clk_250 [get_ports din*]
    set_input_delay -min 0.2 -clock clk_250 [get_ports din*]

    # REGISTER BUS AND OUTPUTS
    set_input_delay $io_delay -clock clk_125 [get_ports {psel penable pwrite paddr* pwdata*}]
    set_output_delay $io_delay -clock clk_125 [all_outputs]

    # The reset goes only to the two synchronisers, which release it on their own clocks.
    set_false_path -from [get_ports rst_n]

} else {

    # SINGLE MODULE
    set clock_port [expr {$::env(DESIGN_NAME) eq "kr_regs" ? "pclk" : "clk"}]
    create_clock -name clk_125 -period $clk_period [get_ports $clock_port]
    set_input_delay $io_delay -clock clk_125 [delete_from_list [all_inputs] [get_ports $clock_port]]
    set_output_delay $io_delay -clock clk_125 [all_outputs]
}
