# ==============================================================================
#  cell.toml  ·  test cell for steps, shared contacts and dense columns
# ==============================================================================

[cell]
name     = "steps"
function = "none"
style    = "compiler test"
ports    = ["A", "B", "C", "D", "VGND", "VNB", "VPB", "VPWR", "Y"]

# ------------------------------------------------------------------------------
#  Devices
# ------------------------------------------------------------------------------
[[device]]
name    = "wide"
kind    = "nfet_01v8"
pins    = ["Y", "A", "VGND", "VNB"]
w_um    = 0.84
l_um    = 0.15
fingers = 1

[[device]]
name    = "narrow"
kind    = "nfet_01v8"
pins    = ["Y", "B", "VGND", "VNB"]
w_um    = 0.42
l_um    = 0.15
fingers = 1

[[device]]
name    = "upper"
kind    = "nfet_01v8"
pins    = ["Y", "C", "m", "VNB"]
w_um    = 0.84
l_um    = 0.15
fingers = 1

[[device]]
name    = "lower"
kind    = "nfet_01v8"
pins    = ["m", "D", "VGND", "VNB"]
w_um    = 0.42
l_um    = 0.15
fingers = 1
