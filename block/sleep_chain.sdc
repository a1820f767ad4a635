# the chain has no register, so a virtual clock times the lanes from port to port
create_clock -name lane_clock -period 5.0
set_input_delay 0.5 -clock lane_clock [get_ports {lane_in[*]}]
set_output_delay 0.5 -clock lane_clock [get_ports {lane_out[*]}]
set_load 0.005 [get_ports {lane_out[*]}]

# S and SB are mode controls, held in active mode for timing
set_case_analysis 0 [get_ports S]
set_case_analysis 1 [get_ports SB]
