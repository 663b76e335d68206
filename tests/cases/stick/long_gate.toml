# ==============================================================================
#  long_gate.toml  ·  a keeper of W 0.42 um and L 0.3 um, hvt
# ==============================================================================
# Spliced over the keeper of dnand2_kp_4's cell.toml by tests/test_stick.py.
kind = "pfet_01v8_hvt"
w_um = 0.42
l_um = 0.3
