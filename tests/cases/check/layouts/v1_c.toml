# The kit's V1.c1 also holds V1.c, so a Via1 past V1.c breaks both.
rule = "V1.c"
drawn_for = 10

[common]
prBoundary = [[0, 0, 1000, 1000]]
Via1 = [[400, 400, 590, 590]]
Metal2 = [[350, 350, 640, 850]]

[inside]
Metal1 = [[390, 350, 600, 800]]

[past]
Metal1 = [[395, 350, 600, 800]]
expect = ["V1.c", "V1.c1"]
