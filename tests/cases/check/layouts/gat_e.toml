# Gat.e is an area, so the case is drawn for 0.09 um2
rule = "Gat.e"
drawn_for_um = 0.09

[common]
prBoundary = [[0, 0, 1000, 1000]]

[inside]
GatPoly = [[0, 0, 300, 300]]

[past]
GatPoly = [[0, 0, 300, 295]]
