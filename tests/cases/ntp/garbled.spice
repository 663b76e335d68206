* Test case for tests/test_ntp.py: a netlist cut short, with no subcircuit line.
xfooter_0 n1 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=1.75
xin_b_0 n2 B
.ends
