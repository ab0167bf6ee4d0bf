[cell]
class = "core"
ports = { A = "input", B = "input", Y = "output", VDD = "inout", VSS = "inout" }

[logic]
functions = { Y = "A^B" }
