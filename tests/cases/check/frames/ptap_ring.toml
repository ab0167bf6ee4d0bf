# A 4 um square cell closed by a ptap ring, with one ring contact under the VSS rail

prBoundary = [[0, 0, 4000, 4000]]
ThickGateOx = [[-300, -300, 4300, 4300]]
Activ = [
    [0, 0, 4000, 360],
    [0, 3640, 4000, 4000],
    [0, 0, 360, 4000],
    [3640, 0, 4000, 4000],
]
pSD = [
    [-30, -30, 4030, 390],
    [-30, 3610, 4030, 4030],
    [-30, -30, 390, 4030],
    [3610, -30, 4030, 4030],
]
Cont = [[100, 100, 260, 260]]
Metal1 = [[0, 0, 4000, 360]]
