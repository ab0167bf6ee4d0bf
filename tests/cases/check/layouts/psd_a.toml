rule = "pSD.a"
drawn_for = 310

[common]
prBoundary = [[0, 0, 1000, 1000]]

[inside]
pSD = [[0, 0, 310, 1000]]

[past]
pSD = [[0, 0, 305, 1000]]
