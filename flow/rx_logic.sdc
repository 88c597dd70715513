# rx_logic constraints (ps, fF)
current_design rx_logic

# Clock
create_clock -name clk -period 1000 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load
set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y [all_inputs -no_clocks]
set_load 4 [all_outputs]

# Bus from the lane
# The 2 GHz words change 384.9 to 446.6 ps after an edge of clk at tt, 389.0 to 449.1 ps at ss and 383.0 to
# 445.0 ps at ff (make lane at each corner on d1a1be8, schematic). They change after every edge and rx_deser
# captures them on both, so each edge launches them, with the latest change at ss and the earliest at ff.
set bus [get_ports {a_msb* a_lsb* a_err* b_msb* b_lsb* b_err*}]
set_input_delay -clock clk -max 449.1 $bus
set_input_delay -clock clk -min 383.0 $bus
set_input_delay -clock clk -clock_fall -add_delay -max 449.1 $bus
set_input_delay -clock clk -clock_fall -add_delay -min 383.0 $bus

# Register port
# The host that writes the registers is clocked by clk beside this block. Its register and wire are given
# 200 ps, and no hold credit beyond the edge itself, because its own clock tree is not known here.
set registers [get_ports {reg_addr* reg_wdata* reg_write}]
set_input_delay -clock clk -max 200 $registers
set_input_delay -clock clk -min 0 $registers

# Reset
# rst_n is asynchronous and is synchronised inside before it releases any other register, so its path into the
# synchroniser is false.
set_input_delay -clock clk 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# Codes and status
# Every output must settle in the first half of the cycle after the rising edge that launches it, so that the
# bits of a multi-bit code disagree for less than 500 ps.
set_output_delay -clock clk -max 500 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
