# DR-1: fillers at both ends of a row
cells = ["HV_FILL", "HV_INV_X1", "HV_TAP", "HV_INV_X1", "HV_FILL"]
expect = []
