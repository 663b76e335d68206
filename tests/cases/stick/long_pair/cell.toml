# ==============================================================================
#  cell.toml  ·  test cell for two long gates on one contact
# ==============================================================================

[cell]
name     = "long_pair"
function = "none"
style    = "compiler test"
ports    = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "X"]

# ------------------------------------------------------------------------------
#  Devices
# ------------------------------------------------------------------------------
[[device]]
name    = "left"
kind    = "pfet_01v8"
pins    = ["X", "A", "VPWR", "VPB"]
w_um    = 0.42
l_um    = 0.225
fingers = 1

[[device]]
name    = "right"
kind    = "pfet_01v8"
pins    = ["X", "B", "VPWR", "VPB"]
w_um    = 0.42
l_um    = 0.225
fingers = 1
