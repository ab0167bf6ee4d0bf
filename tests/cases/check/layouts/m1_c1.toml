# A Cont on a GatPoly pad over field oxide, at the end of a Metal1 riser
rule = "M1.c1"
drawn_for = 50

[common]
prBoundary = [[0, 0, 1000, 1000]]
GatPoly = [[330, 330, 630, 630]]
Cont = [[400, 400, 560, 560]]

[inside]
Metal1 = [[400, 350, 560, 950]]

[past]
Metal1 = [[400, 355, 560, 950]]

[inside_one_side]
Metal1 = [[400, 350, 1000, 950]]

[past_corner]
Metal1 = [[400, 400, 1000, 1000]]

[past_uncovered]
Metal1 = [[700, 350, 860, 950]]

# an L-shaped Cont is no rectangle, whatever its enclosure
[past_not_rectangle]
GatPoly = [[330, 330, 790, 630]]
Cont = [[560, 400, 720, 480]]
Metal1 = [[350, 350, 770, 950]]
expect = ["Cnt.a", "M1.c1"]
