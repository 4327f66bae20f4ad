current_design cfg_switchbox

set clock_period 10.0
set io_fraction 0.2

create_clock -name config_clock -period $clock_period [get_ports CLK]

# No clock uncertainty: the chain's hold paths start and end on one edge,
# and block/holdcheck.tcl compares their slack with ngspice runs that have
# no jitter.

set_input_delay [expr {$clock_period * $io_fraction}] -clock config_clock \
  [get_ports {SI LOAD NORTH[*] EAST[*] SOUTH[*] WEST[*]}]
set_output_delay [expr {$clock_period * $io_fraction}] -clock config_clock \
  [get_ports {OUT[*] SO}]

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]
