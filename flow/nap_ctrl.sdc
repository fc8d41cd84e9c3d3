current_design nap_ctrl

# CLOCK
# The ring runs at 200 MHz, up to 2% faster after trim, with a high phase down to 47%.
# 4.5 ns with even phases is shorter than both phases of that clock (2.3 and 2.6 ns).
create_clock -name clk_ls -period 4.5 [get_ports clk_ls]
set_clock_uncertainty 0.1 [get_clocks clk_ls]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk_ls]
} else {
  set_clock_transition 0.15 [get_clocks clk_ls]
}

# ON-CHIP VARIATION
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {en por_n clk_ls}]
set_load 0.005 [get_ports gclk]
set_load 0.010 [get_ports {reg_en ready}]

# PORTS
# en and por_n are asynchronous to the ring, so only their setup side is timed, which keeps
# a one-cycle bound through the synchroniser, the reset pins and the path from en to reg_en.
set_input_delay -max 1.0 -clock clk_ls [get_ports {en por_n}]
set_input_delay -min 0.0 -clock clk_ls [get_ports {en por_n}]
# asynchronous inputs, with no hold relation to clk_ls
set_false_path -hold -from [get_ports {en por_n}]
set_output_delay -max 1.0 -clock clk_ls [get_ports {reg_en ready}]
set_output_delay -min 0.0 -clock clk_ls [get_ports {reg_en ready}]
