# clugain_dec timing constraints

current_design clugain_dec

# The gain pins are static, so the 100 MHz clock is virtual and only bounds the path.
set clk_period 10.0
# a fifth of the period on each side for the driver of the gain pins and the settling of the
# switch lines, the rest for the decoder
set io_delay [expr {0.2 * $clk_period}]
create_clock -name gain_clk -period $clk_period

set_input_delay  $io_delay -clock gain_clk [all_inputs]
set_output_delay $io_delay -clock gain_clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]

# Switch line loads in pF: the switch gates' Cgg at ff, -40 C and 1.32 V (the largest of the
# corners, from the PSP operating point), plus the estimated wires of clugain_dec_wires.
set_load 0.055 [get_ports {sw1[0]}]
set_load 0.100 [get_ports {sw1[1]}]
set_load 0.330 [get_ports {sw1[2]}]

# Every ladder line carries the load of the first release's largest stage-2 line (320 um switch
# and 60 fF of wire), which bounds the ladder's switches of 7.98 to 94.62 um.
set_load 0.295 [get_ports {sw2[*]}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
