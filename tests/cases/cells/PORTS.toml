[cell]
class = "core"
ports = { A = "input", Z = "output", VDD = "inout", VSS = "inout" }
