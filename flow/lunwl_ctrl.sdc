current_design lunwl_ctrl

# clock
create_clock -name clk -period 10 [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# Every port delay counts from clk at the port, because the macro's access
# time and its latch gate are timed from the same pin. The tree's latency in
# lunwl_ctrl is therefore real and is left in.

# port collections
set macro_inputs [get_ports m_dout*]
set user_inputs {}
foreach port [all_inputs -no_clocks] {
    if {![string match m_dout* [get_full_name $port]]} {
        lappend user_inputs $port
    }
}

# electrical
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# m_dout is valid at most 4.0 ns after clk rises (the specification's access
# limit) and is sampled on the falling edge. The output latches change only
# after a rising edge that starts a read, so the earliest change is the edge.
set_input_delay -clock clk -max 4.0 $macro_inputs
set_input_delay -clock clk -min 0.0 $macro_inputs

# lunwl_ctrl takes m_dout only a whole cycle after the read, at the falling
# edge that ends the following write cycle or later, and the output latches
# hold the word until the next read, so m_dout has 15 ns from its rising edge
set_multicycle_path -setup 2 -from $macro_inputs
set_multicycle_path -hold 1 -from $macro_inputs

# The user port (and rst_n) is launched on the rising edge by the user. The
# user's register and wire may take 3.0 ns, which leaves a setup time of
# 2.0 ns before the falling edge that registers it.
set_input_delay -clock clk -max 3.0 $user_inputs
set_input_delay -clock clk -min 0.0 $user_inputs

# Outputs launch on the falling edge and are caught at the next rising edge,
# by the macro's input latches (sg13g2_dllrq_1) or the user. code feeds the
# level DAC, which the search waits for, and takes the same budget. The latch
# needs at most 0.52 ns of setup and 0.21 ns of hold in the slow Liberty. The
# setup is rounded up to 1.0 ns for the wire across the macro, and the delay
# from clk to the latch gate is taken as no credit.
set_output_delay -clock clk -max 1.0 [all_outputs]
set_output_delay -clock clk -min -0.21 [all_outputs]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
