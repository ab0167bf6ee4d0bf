[cell]
class = "core"
ports = { YH = "output", YL = "output", VDD = "inout", VSS = "inout" }

[logic]
functions = { YH = "0", YL = "1" }
