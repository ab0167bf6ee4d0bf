# DR-1: a lone inverter between two taps, as the placer may leave it
cells = ["HV_TAP", "HV_INV_X1", "HV_TAP"]
expect = []
