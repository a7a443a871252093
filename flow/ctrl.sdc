# Controller constraints

# Clock at 100 MHz
create_clock -name clock -period 10.0 [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks clock]

# Drive and load at the ports
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {PD TRIM[*]}]
set_load 0.02 [get_ports {EN TRIM_Q[*]}]
set_load 0.05 [get_ports SLEEP]

# EN is launched on a falling edge and sampled by the launcher on the next one
set_output_delay -clock clock -clock_fall -max 2.0 [get_ports EN]
set_output_delay -clock clock -clock_fall -min 0.0 [get_ports EN]

# SLEEP is launched on a falling edge, rises through the delay chain and gates the launcher's
# clock, so it must settle within the low half of CLK, before the next rising edge
set_output_delay -clock clock -clock_fall -max 5.0 [get_ports SLEEP]
set_output_delay -clock clock -clock_fall -min 0.0 [get_ports SLEEP]

# PD is asynchronous and is synchronised here, and TRIM is taken only in sleep, while the
# clock is stopped
set_false_path -from [get_ports PD]
set_false_path -from [get_ports {TRIM[*]}]
