rule = "Cnt.d"
drawn_for = 70

[common]
include = ["ptap_ring.toml"]
Activ = [[1000, 1000, 3000, 2000]]
Cont = [[1920, 2140, 2080, 2300]]
Metal1 = [[1920, 2090, 2080, 2700]]

[inside]
GatPoly = [[1775, 820, 2225, 2370]]

[past]
GatPoly = [[1775, 820, 2225, 2365]]
