# gs_logic at an 80 MHz step clock, the 2.5 MS/s mode's
current_design gs_logic

set period 12.5
create_clock -name clkf -period $period [get_ports clkf]

# The flow sources this file again once the tree is built, with ::clock_tree_built set.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Jitter of the step clock source
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Derate
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Inputs, against the CLKF rising edge
# CLKS rises within 2 ns of the CLKF rise, twice the 1 ns lead and lag that the converter benches use.
set_input_delay -clock clkf -max 2.0 [get_ports clks]
set_input_delay -clock clkf -min -2.0 [get_ports clks]

# A decision settles 4 ns after the CLKF rise at the latest, after a CLKS edge 2 ns late, gs_phase's latch edge and regeneration at ss_cold.
set_input_delay -clock clkf -max 4.0 [get_ports {cmph cmpl}]
# The comparators' SR latches hold a decision until the next latch edge, at the earliest 1.5 ns before the CLKF rise (an early CLKS edge).
set_input_delay -clock clkf -min -1.5 [get_ports {cmph cmpl}]

# rst_n is asynchronous. We bound its release to 6 ns so that every register sees it in one cycle, and the two-flop synchroniser makes removal moot.
set_input_delay -clock clkf 0 [get_ports rst_n]
set_max_delay 6.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Outputs, against the CLKF rising edge
# ens must be steady 0.5 ns before a CLKS edge that may come 2 ns ahead of the CLKF rise, and gs_phase and the host read the other outputs no earlier.
set_output_delay -clock clkf -max 2.5 [all_outputs]
# gs_phase's state flops clock up to 1.5 ns after the CLKF rise (boundary gate and delay line at ss_cold).
set_output_delay -clock clkf -min -1.5 [all_outputs]
