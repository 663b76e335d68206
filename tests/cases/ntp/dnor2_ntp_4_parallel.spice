* Test case for tests/test_ntp.py: dnor2_ntp_4's schematic with its NTP pfets
* in parallel, as if the pair were drawn as the NAND's network.

.subckt dnor2_ntp_4 A B CLK VGND VNB VPB VPWR Y
xfooter_0 nf CLK VGND VNB sky130_fd_pr__nfet_01v8 w=1.75 l=0.15
xfooter_1 nf CLK VGND VNB sky130_fd_pr__nfet_01v8 w=1.75 l=0.15
xin_b_0 X B nf VNB sky130_fd_pr__nfet_01v8 w=1.505 l=0.15
xin_b_1 X B nf VNB sky130_fd_pr__nfet_01v8 w=1.505 l=0.15
xin_a_0 X A nf VNB sky130_fd_pr__nfet_01v8 w=1.505 l=0.15
xin_a_1 X A nf VNB sky130_fd_pr__nfet_01v8 w=1.505 l=0.15
xprecharge_0 X CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
xprecharge_1 X CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
xntp_a_0 X A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.49 l=0.15
xntp_b_0 X B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.49 l=0.15
xoutput_n_0 Y X VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xoutput_n_1 Y X VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xoutput_p_0 Y X VPWR VPB sky130_fd_pr__pfet_01v8 w=2 l=0.15
xoutput_p_1 Y X VPWR VPB sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends
