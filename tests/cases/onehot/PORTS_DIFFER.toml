[cell]
class = "core"
ports = { A = "input", Y = "output", VDD = "inout", VSS = "inout" }

[onehot]
g = ["an", "Y"]

[logic]
functions = { Y = "A" }
