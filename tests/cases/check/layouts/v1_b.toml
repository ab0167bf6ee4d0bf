rule = "V1.b"
drawn_for = 220

[common]
prBoundary = [[0, 0, 2000, 1000]]
Metal1 = [[0, 0, 2000, 1000]]
Metal2 = [[0, 0, 2000, 1000]]
Via1 = [[100, 100, 290, 290]]

[inside]
Via1 = [[510, 100, 700, 290]]

[past]
Via1 = [[505, 100, 695, 290]]

# Corner to corner the space is euclidean: 140 by 170 nm is 220.2 nm, 155 by 155 nm is 219.2 nm.
[inside_corner]
Via1 = [[430, 460, 620, 650]]

[past_corner]
Via1 = [[445, 445, 635, 635]]
