# ==============================================================================
#  supply.tcl  ·  instances opened for the power grid's connections
# ==============================================================================
# global_connect leaves a dont_touch instance's supply pins unconnected.

unset_dont_touch [get_cells *]
