# GatPoly over field oxide, as a bridge is drawn
rule = "Gat.a"
drawn_for = 130

[common]
prBoundary = [[0, 0, 1000, 1000]]

[inside]
GatPoly = [[0, 0, 1000, 130]]

[past]
GatPoly = [[0, 0, 1000, 125]]
