# M1.d is an area, so the case is drawn for 0.09 um2
rule = "M1.d"
drawn_for_um = 0.09

[common]
prBoundary = [[0, 0, 1000, 1000]]

[inside]
Metal1 = [[0, 0, 300, 300]]

[past]
Metal1 = [[0, 0, 300, 295]]
