[cell]
class = "core"
ports = { HI = "output", LO = "output", VDD = "inout", VSS = "inout" }

[logic]
functions = { HI = "0", LO = "1" }
