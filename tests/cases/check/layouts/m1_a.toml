rule = "M1.a"
drawn_for = 160

[common]
prBoundary = [[0, 0, 1000, 1000]]

[inside]
Metal1 = [[0, 0, 160, 1000]]

[past]
Metal1 = [[0, 0, 155, 1000]]
