cell = "CMP42_X1"
corner = "tt"
netlist = "@HASH@"
load = "@HASH@"
loads = 4
rise_ps = 5
fall_ps = 50
[[node]]
name = "Y"
state = "A=0"
level = 1
classes = 2
held_fc = 80
upset_fc = 95
