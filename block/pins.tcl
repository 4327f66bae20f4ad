# Each input side on its own edge, the outputs beside the east side and the
# configuration port on the west.
set_io_pin_constraint -region top:* -pin_names [get_ports {NORTH[*]}]
set_io_pin_constraint -region bottom:* -pin_names [get_ports {SOUTH[*]}]
set_io_pin_constraint -region right:* -pin_names [get_ports {EAST[*] OUT[*]}]
set_io_pin_constraint -region left:* -pin_names [get_ports {WEST[*] CLK SI LOAD SO}]
