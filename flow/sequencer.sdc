current_design sequencer

set clk_period 1000.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# the flow builds the tree before this file is read again
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk en st rst_n}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports y]
set_load 0.015 [get_ports {rst chop dac_force}]
set_load 0.020 [get_ports {dout[*] drdy}]

# comparator decision
# y settles within 60 ns of the falling edge that starts phi1, and holds until
# at least 2 ns after the rising edge that samples it
set_input_delay -max 560 -clock clk [get_ports y]
set_input_delay -min 2 -clock clk [get_ports y]

# self-test select, driven from the host's rising edge
set_input_delay -max 100 -clock clk [get_ports st]
set_input_delay -min 5 -clock clk [get_ports st]

# en and rst_n are asynchronous and reach only the synchroniser's clear, so
# they are held to a bounded delay and their hold checks are removed
set_max_delay 20 -ignore_clock_latency -from [get_ports {en rst_n}]
set_false_path -hold -from [get_ports {en rst_n}]

# controls of the analog blocks
# rst and chop gate the phases in the clock generator, so they must settle ahead
# of the early phi1 edge, which comes at least one 5 ns non-overlap gap after
# the falling edge
set_output_delay -max [expr {$clk_period - 5}] -clock clk -clock_fall [get_ports {rst chop}]
set_output_delay -min 0 -clock clk -clock_fall [get_ports {rst chop}]

# dac_force reaches the dac selects, which p2d holds open until up to 20 ns
# after the falling edge, so it moves on the rising edge instead. p2d rises at
# least 30 ns after that edge, and the same 5 ns budget leaves the rest for the
# select gates.
set_output_delay -max [expr {$clk_period - 5}] -clock clk [get_ports dac_force]
set_output_delay -min 0 -clock clk [get_ports dac_force]

# word and ready strobe, read by the host on the rising edge
set_output_delay -max 50 -clock clk [get_ports {dout[*] drdy}]
set_output_delay -min -5 -clock clk [get_ports {dout[*] drdy}]

# 5 % on-chip variation on cells and nets, early and late
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
