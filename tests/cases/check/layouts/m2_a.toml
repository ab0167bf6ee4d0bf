rule = "M2.a"
drawn_for = 200

[common]
prBoundary = [[0, 0, 1000, 1000]]

[inside]
Metal2 = [[0, 0, 200, 1000]]

[past]
Metal2 = [[0, 0, 195, 1000]]
