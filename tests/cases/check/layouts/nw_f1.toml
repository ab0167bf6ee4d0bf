rule = "NW.f1"
drawn_for = 620

[common]
prBoundary = [[0, 0, 2000, 1000]]
NWell = [[0, 0, 1000, 1000]]
ThickGateOx = [[1300, -300, 2300, 1300]]

[inside]
Activ = [[1620, 0, 2000, 1000]]
pSD = [[1590, -30, 2030, 1030]]

[past]
Activ = [[1615, 0, 2000, 1000]]
pSD = [[1585, -30, 2030, 1030]]
