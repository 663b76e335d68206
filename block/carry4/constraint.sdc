# ==============================================================================
#  constraint.sdc  ·  port timing of carry4
# ==============================================================================
# Time CLK as a data input of a virtual clock. The domino cells' Liberty makes
# CLK to Y combinational, and no register ends a path, so a clock on the CLK
# port gives the clock-tree step nothing to balance (it crashes on it).

create_clock -name CLK -period 5.0

set_input_delay  0.5 -clock CLK [all_inputs]
set_output_delay 0.5 -clock CLK [all_outputs]
set_load 0.02 [all_outputs]
