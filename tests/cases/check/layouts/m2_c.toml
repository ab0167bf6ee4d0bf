rule = "M2.c"
drawn_for = 5

[common]
prBoundary = [[0, 0, 1000, 1200]]
Via1 = [[400, 400, 590, 590]]
Metal1 = [[350, 350, 640, 800]]

[inside]
Metal2 = [[395, 350, 595, 1100]]

[past]
Metal2 = [[400, 350, 600, 1100]]

# A Via1 that sticks out of Metal2 is not enclosed at all. It is reported as uncovered under
# M2.c1, as the kit's extra deck does, and not under M2.c.
[past_crossing]
Metal2 = [[405, 350, 605, 1100]]
expect = ["M2.c1"]
