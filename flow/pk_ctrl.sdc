# ----------------------------------------------------------------------------
# pk_ctrl.sdc   timing constraints of the serial configuration port
# ----------------------------------------------------------------------------

# clock
create_clock -name sclk -period 50.0 [get_ports sclk]
set_clock_uncertainty 0.25 [get_clocks sclk]
set_clock_transition  0.15 [get_clocks sclk]

# Inputs arrive 2 to 10 ns after a rising edge of sclk, and the host samples
# sdo at the next rising edge. rst_n is timed for recovery and removal.
set data_inputs [get_ports {sen sdi rst_n}]
set_input_delay  -clock sclk -max 10.0 $data_inputs
set_input_delay  -clock sclk -min  2.0 $data_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs

# outputs
set outputs [get_ports {sdo en ten trim[*]}]
set_output_delay -clock sclk -max 10.0 $outputs
set_output_delay -clock sclk -min  0.0 $outputs
set_load 0.02 $outputs
