# ==============================================================================
#  sta_domino_pair.sdc  ·  one clock for the domino pair
# ==============================================================================
# A clock on the CLK port reaches both cells' CLK pins, so dao22_kp_4's A1
# constraint arcs are checked against it. Data inputs rise 0.5 ns into the
# evaluate phase.

create_clock -name clk -period 4.0 [get_ports clk]

set_input_delay      0.5   -clock clk [get_ports {a b a2 b1 b2}]
set_input_transition 0.12  [all_inputs]
set_output_delay     0.5   -clock clk [get_ports y]
set_load             0.004 [get_ports y]
