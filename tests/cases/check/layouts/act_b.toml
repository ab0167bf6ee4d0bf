rule = "Act.b"
drawn_for = 210

[common]
prBoundary = [[0, 0, 1500, 1000]]
ThickGateOx = [[-300, -300, 1800, 1300]]
Activ = [[0, 0, 500, 1000]]

[inside]
Activ = [[710, 0, 1210, 1000]]

[past]
Activ = [[705, 0, 1205, 1000]]
