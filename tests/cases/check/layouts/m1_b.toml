rule = "M1.b"
drawn_for = 180

[common]
prBoundary = [[0, 0, 1000, 1000]]
Metal1 = [[0, 0, 400, 1000]]

[inside]
Metal1 = [[580, 0, 980, 1000]]

[past]
Metal1 = [[575, 0, 975, 1000]]
