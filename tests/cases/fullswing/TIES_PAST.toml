[cell]
class = "core"
ports = { HI = "output", LO = "output", VDD = "inout", VSS = "inout" }

[logic]
functions = { HI = "1", LO = "0" }
