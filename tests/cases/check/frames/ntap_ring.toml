# A 4 um square cell in NWell, closed by an ntap ring with one ring contact under the VDD rail

prBoundary = [[0, 0, 4000, 4000]]
ThickGateOx = [[-300, -300, 4300, 4300]]
NWell = [[-700, -700, 4700, 4700]]
Activ = [
    [0, 0, 4000, 360],
    [0, 3640, 4000, 4000],
    [0, 0, 360, 4000],
    [3640, 0, 4000, 4000],
]
Cont = [[100, 100, 260, 260]]
Metal1 = [[0, 0, 4000, 360]]
