cell = "HV_INV_X1"
corner = "tt"
netlist = "@HASH@"
load = "@HASH@"
loads = 4
rise_ps = 5
fall_ps = 50

[[node
name = "Y"
