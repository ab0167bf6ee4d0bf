rule = "Cnt.a"
drawn_for = 160

[common]
prBoundary = [[0, 0, 1000, 1000]]
ThickGateOx = [[-300, -300, 1300, 1300]]
Activ = [[0, 0, 1000, 1000]]
Metal1 = [[300, 300, 700, 700]]

[inside]
Cont = [[420, 420, 580, 580]]

[past]
Cont = [[420, 420, 575, 580]]

[past_large]
Cont = [[420, 420, 585, 585]]
