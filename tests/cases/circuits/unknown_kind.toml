[cell]
name     = "case_inv"
function = "Y = !A"
ports    = ["A", "VGND", "VNB", "Y"]

[[device]]
name    = "pull_down"
kind    = "nfet_01v8_lvt"
pins    = ["Y", "A", "VGND", "VNB"]
w_um    = 0.42
l_um    = 0.15
fingers = 1
