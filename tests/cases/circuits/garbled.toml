[cell]
name  = "case_inv"
ports = ["A", "VGND", "Y"
split_nets = [
[[device]]
name = "n
