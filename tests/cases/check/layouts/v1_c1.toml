# Via1 at the end of a Metal1 line, with 10 nm at the sides
rule = "V1.c1"
drawn_for = 50

[common]
prBoundary = [[0, 0, 1000, 1000]]
Via1 = [[400, 400, 590, 590]]
Metal2 = [[350, 350, 640, 850]]

[inside]
Metal1 = [[390, 350, 600, 800]]

[past]
Metal1 = [[390, 355, 600, 800]]

# one short side is allowed
[inside_one_side]
Metal1 = [[390, 350, 1000, 800]]

# two short sides that meet at a corner are not
[past_corner]
Metal1 = [[390, 390, 1000, 1000]]

[past_uncovered]
Metal1 = [[700, 350, 1000, 800]]
