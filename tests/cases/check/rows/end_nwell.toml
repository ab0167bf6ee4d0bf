# DR-1: the NWell overhang at the right end of the row is 5 nm short
cells = ["HV_TAP", "HV_INV_X1", "HV_TAP"]
expect = ["NW.e1"]

[[trim]]
cell = 2
layer = "NWell"
side = "right"
nm = 5
