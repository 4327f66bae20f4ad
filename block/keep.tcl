# Before global placement, which removes buffers. rbuf_2 is a buffer by its
# function, so its instances are kept from removal and resizing. The power
# grid has connected their supply pins by now; marked before it, they would
# stay unconnected in the netlist. The other cells are not marked, because
# clock tree synthesis must rewire the flip-flops' clock pins. Our Liberty
# gives no cell_footprint, and the platform's repair steps swap only cells
# of one footprint, so none of them is exchanged for a kit cell; signoff's
# routed check counts every master in the final database.
set instances [get_cells -filter "ref_name == rbuf_2" *]
if { [llength $instances] == 0 } {
  error "cfg_switchbox has no instance of rbuf_2"
}
set_dont_touch $instances
