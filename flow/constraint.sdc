# bigstrobe ctrl constraints

# clock
# The macro runs at 20 MHz (50 MHz in the power bench). ctrl is timed at twice the
# fastest of these.
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Propagate the clock once the tree exists, because sourcing the SDC again resets it to ideal.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# 5% derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set pin_inputs [get_ports {rst_n re we addr[*] din[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Pin inputs come from flops outside the macro on the same rising edge. The bench's own
# driver changes them on the falling edge, later than the 2 ns assumed here.
set_input_delay -clock clk -max 2.0 $pin_inputs
set_input_delay -clock clk -min 0.5 $pin_inputs

# REP_Q comes from the replica flop, which STROBE clocks in the low phase.
set_input_delay -clock clk -max [expr {$clk_period / 2}] [get_ports rep_q]
set_input_delay -clock clk -min [expr {$clk_period / 2}] [get_ports rep_q]

# The decoder, write drivers and delay line settle in the high phase after the edge that
# launches them, so ctrl's outputs must be valid 2.5 ns after it, at half the high phase.
set_output_delay -clock clk -max [expr {$clk_period - 2.5}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
