[cell]
class = "core"
ports = { A4 = "input", k0 = "input", k1 = "input", k2 = "input", k3 = "input", r0 = "output", r1 = "output", r2 = "output", r3 = "output", VDD = "inout", VSS = "inout" }

[placement]
pitch = 960
sensitive = [
    ["k0", "k1", "two lines of one 1-hot group"],
    ["k0", "k2", "two lines of one 1-hot group"],
    ["k0", "k3", "two lines of one 1-hot group"],
    ["k1", "k2", "two lines of one 1-hot group"],
    ["k1", "k3", "two lines of one 1-hot group"],
    ["k2", "k3", "two lines of one 1-hot group"],
    ["r0", "r1", "two lines of one 1-hot group"],
    ["r0", "r2", "two lines of one 1-hot group"],
    ["r0", "r3", "two lines of one 1-hot group"],
    ["r1", "r2", "two lines of one 1-hot group"],
    ["r1", "r3", "two lines of one 1-hot group"],
    ["r2", "r3", "two lines of one 1-hot group"],
]
stages = [
    ["MNIA4", "MPIA4", "MNR0A", "MPR0A", "MNR0B", "MPR0B", "MNR1A", "MPR1A", "MNR1B", "MPR1B"],
    ["MNR2A", "MPR2A", "MNR2B", "MPR2B", "MNR3A", "MPR3A", "MNR3B", "MPR3B"],
]
