current_design simq_logic

# clocks at their highest rates
set clk8_period 10.0
set pclk_period 5.0

create_clock -name clk8 -period $clk8_period [get_ports clk8]
create_clock -name pclk -period $pclk_period [get_ports pclk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [all_clocks]
}

# 5% derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# host side
set apb_inputs [get_ports {PRESETn PSEL PENABLE PWRITE PADDR[*] PWDATA[*]}]
set apb_outputs [get_ports {PRDATA[*] PREADY PSLVERR pd locked irq}]
set_input_delay -max [expr 0.2 * $pclk_period] -clock pclk $apb_inputs
set_input_delay -min 0.0 -clock pclk $apb_inputs
set_output_delay -max [expr 0.2 * $pclk_period] -clock pclk $apb_outputs
set_output_delay -min 0.0 -clock pclk $apb_outputs

# PADDR, PSEL and PWRITE hold still from the setup phase, a pclk cycle before the host takes
# PRDATA at the end of the access phase, so the combinational read has two cycles
set read_select [get_ports {PSEL PWRITE PADDR[*]}]
set_multicycle_path -setup 2 -from $read_select -to [get_ports {PRDATA[*]}]
set_multicycle_path -hold 1 -from $read_select -to [get_ports {PRDATA[*]}]

# analog side, where dec comes from the comparator clocked by clk8
set core_inputs [get_ports dec]
set core_outputs [get_ports {band[*] trim[*] swap preset dcc_en sel[*]}]
set_input_delay -max [expr 0.3 * $clk8_period] -clock clk8 $core_inputs
set_input_delay -min 0.0 -clock clk8 $core_inputs
set_output_delay -max [expr 0.2 * $clk8_period] -clock clk8 $core_outputs
set_output_delay -min 0.0 -clock clk8 $core_outputs

# clk8 and pclk are asynchronous and meet only at the two-flop synchronisers, the toggle
# handshake, the found codes held still from their done events and the settings that the
# sequencer takes with a start. Every crossing is bounded by one pclk period, which keeps a
# code's bits within a cycle of each other, and has no hold check.
set_max_delay -ignore_clock_latency -from [get_clocks pclk] -to [get_clocks clk8] $pclk_period
set_max_delay -ignore_clock_latency -from [get_clocks clk8] -to [get_clocks pclk] $pclk_period
set_false_path -hold -from [get_clocks pclk] -to [get_clocks clk8]
set_false_path -hold -from [get_clocks clk8] -to [get_clocks pclk]
