# Via1 at the end of a Metal2 jumper, with 5 nm at the sides. The value is read from the
# kit's extra deck, because its values file has none for M2.c1.
rule = "M2.c1"
drawn_for = 50

[common]
prBoundary = [[0, 0, 1200, 1200]]
Via1 = [[400, 400, 590, 590]]
Metal1 = [[350, 350, 640, 800]]

[inside]
Metal2 = [[395, 350, 595, 1100]]

[past]
Metal2 = [[395, 355, 595, 1100]]

[inside_one_side]
Metal2 = [[395, 350, 1100, 1100]]

[past_corner]
Metal2 = [[395, 395, 1100, 1100]]

[past_uncovered]
Metal2 = [[700, 350, 900, 1100]]
