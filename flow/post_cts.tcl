# Clock tree without its root buffer

# The analog blocks take CLK at the port, so every level of the tree counts in
# t_q. The root buffer is removed and the port drives the leaf buffers, which
# stays within the fanout limit of 8 while there are at most 8 leaves.
set clock_net [get_nets CLK]
set root [get_cells -of_objects [get_pins -of_objects $clock_net -filter "direction == input"]]
if {[llength $root] != 1} {
  error "CLK drives [llength $root] cells, expected the root buffer alone"
}
set leaves [get_pins -of_objects [get_nets -of_objects [get_pins -of_objects $root -filter "direction == output"]] -filter "direction == input"]
if {[llength $leaves] > 8} {
  error "the root buffer drives [llength $leaves] leaves, more than the port may"
}
remove_buffers $root

# Repair with the tree in place
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
