rule = "TGO.a"
drawn_for = 270

[common]
prBoundary = [[0, 0, 1000, 1000]]
Activ = [[0, 0, 1000, 1000]]

[inside]
ThickGateOx = [[-270, -270, 1270, 1270]]

[past]
ThickGateOx = [[-265, -270, 1270, 1270]]

[past_crossing]
ThickGateOx = [[500, -270, 1270, 1270]]
