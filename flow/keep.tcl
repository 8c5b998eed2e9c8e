# Run by the stock flow before floorplanning (PRE_FLOORPLAN_TCL): every instance and net
# of the project's netlist is left as it is. The DAC simulates that netlist
# (build/stil_sel.spice), its power-down leakage budget counts its cells, and the stock
# flow would otherwise remove the kept EN buffer (timing-driven placement removes
# buffers), buffer EN's and en_n's fanout and put buf_8 drivers on ENNB and ENWB.
foreach inst [get_cells *] {
  set_dont_touch $inst
}
foreach net [get_nets *] {
  set_dont_touch $net
}
puts "keep.tcl: [llength [get_cells *]] instances and [llength [get_nets *]] nets set dont_touch"
