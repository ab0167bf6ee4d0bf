rule = "NW.e1"
drawn_for = 620

[common]
prBoundary = [[0, 0, 2000, 2000]]
NWell = [[0, 0, 2000, 2000]]
ThickGateOx = [[300, 300, 1700, 1700]]

[inside]
Activ = [[620, 620, 1380, 1380]]

[past]
Activ = [[615, 620, 1380, 1380]]

# N+ Activ running out of the NWell
[past_crossing]
ThickGateOx = [[-400, 300, 300, 1700]]
Activ = [[-100, 620, 1380, 1380]]
