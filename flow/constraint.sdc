current_design decimator

# CLOCK
create_clock -name clk -period 10000 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DERATE
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# PORT ELECTRICALS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_transition 1.5 [current_design]

# BIT FROM THE COMPARATOR
# The shortest decision, 11.1 ns after the rising edge, is the channel bench's shortest_delay_ns at ff in the CI run
# of commit 4cd7f0f on the comparator's schematic; the drawn comparator decides later (18.7 ns at ff in the CI run of
# commit 3f10b96). The longest is 60 ns, above the drawn comparator's 51.4 ns in the comparator bench at ss with a
# 0.5 mV input in that run.
set_input_delay -clock clk -min 11.0 [get_ports bit_in]
set_input_delay -clock clk -max 60.0 [get_ports bit_in]

# RESET AND READOUT
# The reset is released by rising-edge logic of the chip, and the readout samples count and valid on the rising
# edge, so each side is given a quarter of the period.
set_input_delay -clock clk -min 0 [get_ports rst_n]
set_input_delay -clock clk -max 2500 [get_ports rst_n]
set_output_delay -clock clk -min 0 [all_outputs]
set_output_delay -clock clk -max 2500 [all_outputs]
