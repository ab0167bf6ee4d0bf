rule = "Cnt.c"
drawn_for = 70

[common]
prBoundary = [[0, 0, 1000, 1000]]
ThickGateOx = [[-300, -300, 1300, 1300]]
Activ = [[0, 0, 1000, 1000]]
Metal1 = [[0, 300, 400, 700]]

[inside]
Cont = [[70, 420, 230, 580]]

[past]
Cont = [[65, 420, 225, 580]]
