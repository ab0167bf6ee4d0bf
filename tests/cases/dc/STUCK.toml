[cell]
class = "core"
ports = { A = "input", Y = "output", VDD = "inout", VSS = "inout" }

[logic]
functions = { Y = "A" }
