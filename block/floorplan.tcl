# The adders are the comparison: keep every cell of them as drawn, so that the flow's
# repair neither resizes the kit composite's _1 cells nor removes any tarc cell.
# Synthesis flattens the block, so the adders' cells are named kit.*, mirror.* and ripple.*.
set adders [get_cells {kit.* mirror.* ripple.*}]
if {[llength $adders] != 58} {
  error "expected 58 adder cells (48 kit, 8 full adders, 2 slices), found [llength $adders]"
}
# global_connect skips dont_touch instances (ODB-0383), so connect the supplies first.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_dont_touch $adders
puts "tarc: dont_touch on [llength $adders] adder cells"
