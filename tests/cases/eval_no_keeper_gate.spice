* dnand2_kp_4 with no keeper gate net: the eval bench must refuse it
.subckt dnand2_kp_4 A B CLK VGND VNB VPB VPWR Y
X0 Y x VPWR VPB sky130_fd_pr__pfet_01v8 w=2 l=0.15
X1 Y x VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
X2 x CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15
X3 x A mid VNB sky130_fd_pr__nfet_01v8 w=1.75 l=0.15
X4 mid B foot VNB sky130_fd_pr__nfet_01v8 w=1.75 l=0.15
X5 foot CLK VGND VNB sky130_fd_pr__nfet_01v8 w=1.75 l=0.15
.ends dnand2_kp_4
