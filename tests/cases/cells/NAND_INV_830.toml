[cell]
class = "core"
ports = { A = "input", B = "input", X = "output", VDD = "inout", VSS = "inout" }

[placement]
sensitive = []

[logic]
functions = { X = "A&B" }
