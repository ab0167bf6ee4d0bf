rule = "M2.b"
drawn_for = 210

[common]
prBoundary = [[0, 0, 1000, 1000]]
Metal2 = [[0, 0, 400, 1000]]

[inside]
Metal2 = [[610, 0, 1000, 1000]]

[past]
Metal2 = [[605, 0, 1000, 1000]]
