[cell]
class = "core"
ports = { HI = "output", VDD = "inout", VSS = "inout" }

[placement]
sensitive = []

[logic]
functions = { HI = "1" }
