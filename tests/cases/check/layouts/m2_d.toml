# M2.d is an area, so the case is drawn for 0.144 um2
rule = "M2.d"
drawn_for_um = 0.144

[common]
prBoundary = [[0, 0, 1000, 1000]]

[inside]
Metal2 = [[0, 0, 400, 360]]

[past]
Metal2 = [[0, 0, 400, 355]]
