# DR-1: the ThickGateOx overhang at the left end of the row is 5 nm short
cells = ["HV_TAP", "HV_INV_X1", "HV_TAP"]
expect = ["TGO.a"]

[[trim]]
cell = 0
layer = "ThickGateOx"
side = "left"
nm = 5
