# ==============================================================================
#  keep.tcl  ·  carry4's netlist held as written
# ==============================================================================
# Mark every instance and signal net dont_touch before the floorplan's repair,
# so no resizer or clock-tree step removes, swaps or buffers a cell of the
# netlist. The power grid step lifts the instances' mark while it joins their
# supply pins (supply.tcl), and this file sets it again after. Supply nets stay
# unmarked, since later steps join the fill cells to them.

set_dont_touch [get_cells *]
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] eq "SIGNAL"} {
        $net setDoNotTouch 1
    }
}
