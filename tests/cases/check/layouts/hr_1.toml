rule = "HR.1"

[common]
prBoundary = [[0, 0, 4000, 4000]]
ThickGateOx = [[-300, -300, 4300, 4300]]
Activ = [
    [1000, 1000, 3000, 2000],
    [0, 0, 4000, 360],
    [0, 3640, 4000, 4000],
    [0, 0, 360, 4000],
]
GatPoly = [[1775, 820, 2225, 2180]]
Cont = [[100, 100, 260, 260]]

[inside]
Activ = [[3640, 0, 4000, 4000]]
pSD = [[-30, -30, 4030, 390], [-30, 3610, 4030, 4030], [-30, -30, 390, 4030], [3610, -30, 4030, 4030]]
Metal1 = [[0, 0, 4000, 360]]

# the right side of the ring has a 400 nm gap
[past_open]
Activ = [[3640, 0, 4000, 1800], [3640, 2200, 4000, 4000]]
pSD = [[-30, -30, 4030, 390], [-30, 3610, 4030, 4030], [-30, -30, 390, 4030], [3610, -30, 4030, 4030]]
Metal1 = [[0, 0, 4000, 360]]

# the rail stops short of the only ring contact, which M1.c1 reports as uncovered
[past_bare]
Activ = [[3640, 0, 4000, 4000]]
pSD = [[-30, -30, 4030, 390], [-30, 3610, 4030, 4030], [-30, -30, 390, 4030], [3610, -30, 4030, 4030]]
Metal1 = [[440, 0, 4000, 360]]
expect = ["HR.1", "M1.c1"]

# without pSD the ring is N+ Activ, so no ptap ring is left
[past_no_psd]
Activ = [[3640, 0, 4000, 4000]]
Metal1 = [[0, 0, 4000, 360]]
