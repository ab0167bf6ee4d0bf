rule = "Act.a"
drawn_for = 150

[common]
prBoundary = [[0, 0, 1000, 1000]]
ThickGateOx = [[-300, -300, 1300, 1300]]

[inside]
Activ = [[0, 0, 150, 1000]]

[past]
Activ = [[0, 0, 145, 1000]]
