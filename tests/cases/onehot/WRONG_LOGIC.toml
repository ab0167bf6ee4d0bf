[cell]
class = "core"
ports = { A = "input", B = "input", Y = "output", VDD = "inout", VSS = "inout" }

[onehot]
c = ["c0", "c1", "c2"]

[logic]
functions = { Y = "A^B" }
