# Control block constraints
current_design sarcap_ctrl

# sclk is fc/4 at 915 MHz
set period 4.37
create_clock -name sclk -period $period [get_ports sclk]
set_clock_uncertainty 0.1 [get_clocks sclk]
set_input_transition 0.15 [get_ports sclk]

# Corner spread on top of the Liberty corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Code from the baseband
# The baseband launches the code on the same sclk edge that reaches our port, and we allow it
# 30% of the period for its clock-to-output and the wires.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {code[*] en rst_n}]
set_input_delay -clock sclk -max [expr { 0.3 * $period }] [get_ports {code[*]}]
set_input_delay -clock sclk -min [expr { 0.1 * $period }] [get_ports {code[*]}]

# Enable and reset
# en and rst_n clear every flop at once and are never timed. On release, only the synchroniser's
# first stage takes a new value at the next edge, because every other flop is held at its
# cleared value until the synchroniser's output rises two edges later.
set_false_path -from [get_ports {en rst_n}]

# Data lines to the unit cells
# Each u and b line drives a NAND input and a trunk-load switch (about 20 fF) at the end of a
# line up to 400 um long across the core, so we take 100 fF. The lines must settle within half
# the period, two carrier cycles, so every code step takes effect for at least two of its four.
set_load 0.1 [get_ports {u[*] b[*]}]
set_output_delay -clock sclk -max [expr { 0.5 * $period }] [get_ports {u[*] b[*]}]
set_output_delay -clock sclk -min 0 [get_ports {u[*] b[*]}]

# ready to the baseband, rx_en to the receiver's power-down switches
set_load 0.05 [get_ports {ready rx_en}]
set_output_delay -clock sclk -max [expr { 0.3 * $period }] [get_ports ready]
set_output_delay -clock sclk -min 0 [get_ports ready]
