# The adders are the comparison: keep every cell of them as drawn, so that the flow's
# repair neither resizes the kit composite's _1 cells nor removes any tarc cell.
# Synthesis flattens the block, so the adders' cells are named kit.*, mirror.*, ripple.*,
# manchester.* and dynamic.*.
set adders [get_cells {kit.* mirror.* ripple.* manchester.* dynamic.*}]
if {[llength $adders] != 74} {
  error "expected 74 adder cells (48 kit, 8 full adders, 2 ripple slices, 2 Manchester slices and 2 sum rows, and for the dynamic adder 8 propagate and generate cells, 2 slices and 2 sum rows), found [llength $adders]"
}
# global_connect skips dont_touch instances (ODB-0383), so connect the supplies first.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
# Clock-tree synthesis must join the dynamic slices' ADD pins, which are clock sinks, to its
# tree, so they stay free; there is no other size of them for repair to choose.
set slices [get_cells {dynamic.low dynamic.high}]
if {[llength $slices] != 2} {
  error "expected the two dynamic slices dynamic.low and dynamic.high, found [llength $slices]"
}
set kept {}
foreach cell $adders {
  if {[lsearch -exact $slices $cell] < 0} {
    lappend kept $cell
  }
}
set_dont_touch $kept
puts "tarc: dont_touch on [llength $kept] adder cells"
# The footer drives nothing that timing sees, so repair would otherwise remove it.
set footer [get_cells footer]
if {[llength $footer] != 1} {
  error "expected the footer tarc_sleep_ft_x4, found [llength $footer] cells named footer"
}
set_dont_touch $footer
