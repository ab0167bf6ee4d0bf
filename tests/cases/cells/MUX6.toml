[cell]
class = "core"
ports = { D0 = "input", D1 = "input", S = "input", Y = "output", VDD = "inout", VSS = "inout" }

[placement]
sensitive = []
pitch = 960
