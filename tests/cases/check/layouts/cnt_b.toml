rule = "Cnt.b"
drawn_for = 180

[common]
prBoundary = [[0, 0, 1500, 1000]]
ThickGateOx = [[-300, -300, 1800, 1300]]
Activ = [[0, 0, 1500, 1000]]
Metal1 = [[200, 300, 1300, 700]]
Cont = [[300, 420, 460, 580]]

[inside]
Cont = [[640, 420, 800, 580]]

[past]
Cont = [[635, 420, 795, 580]]
