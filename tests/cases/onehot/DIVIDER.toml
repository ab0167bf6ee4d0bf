[cell]
class = "core"
ports = { A = "input", Y = "output", VDD = "inout", VSS = "inout" }

[onehot]
d = ["an", "m"]

[logic]
functions = { Y = "A" }
