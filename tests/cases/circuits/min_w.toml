# A minimum inverter with one inner net and one split net, for tests/test_circuits.py.
# The tests rewrite pull_up's "w_um    = 0.42" to try widths either side of the
# template's minimum.
[cell]
name       = "case_inv"
function   = "Y = !A"
style      = "test case"
ports      = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
split_nets = ["m"]

[[device]]
name    = "pull_down"
kind    = "nfet_01v8"
pins    = ["Y", "A", "m", "VNB"]
w_um    = 0.84
l_um    = 0.15
fingers = 2

[[device]]
name    = "foot"
kind    = "nfet_01v8"
pins    = ["m", "A", "VGND", "VNB"]
w_um    = 0.84
l_um    = 0.15
fingers = 2

[[device]]
name    = "pull_up"
kind    = "pfet_01v8_hvt"
pins    = ["Y", "A", "VPWR", "VPB"]
w_um    = 0.42
l_um    = 0.15
fingers = 1

# An inner net that is no port: allowed.
[[device]]
name    = "spare"
kind    = "pfet_01v8"
pins    = ["inner", "A", "VPWR", "VPB"]
w_um    = 0.5
l_um    = 0.15
fingers = 1
