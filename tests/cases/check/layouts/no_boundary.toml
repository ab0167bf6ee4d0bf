# A cell without prBoundary cannot be checked, and must not pass
rule = "GDS"

[common]
ThickGateOx = [[-300, -300, 1300, 1300]]
Activ = [[0, 0, 1000, 1000]]

[past]
