rule = "HR.1"

[common]
prBoundary = [[0, 0, 4000, 4000]]
ThickGateOx = [[-300, -300, 4300, 4300]]
NWell = [[-700, -700, 4700, 4700]]
Activ = [
    [1000, 1000, 3000, 2000],
    [0, 0, 4000, 360],
    [0, 3640, 4000, 4000],
    [0, 0, 360, 4000],
]
pSD = [[900, 900, 3100, 2100]]
GatPoly = [[1800, 820, 2200, 2180]]
Cont = [[100, 100, 260, 260]]
Metal1 = [[0, 0, 4000, 360]]

[inside]
Activ = [[3640, 0, 4000, 4000]]

# the right side of the ring has a 400 nm gap
[past_open]
Activ = [[3640, 0, 4000, 1800], [3640, 2200, 4000, 4000]]
