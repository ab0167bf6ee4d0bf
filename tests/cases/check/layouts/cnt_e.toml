rule = "Cnt.e"
drawn_for = 140

[common]
include = ["ptap_ring.toml"]
Activ = [[1000, 1000, 3000, 2000]]
GatPoly = [[1775, 820, 2225, 2370]]
Metal1 = [[1920, 2080, 2080, 2700]]

[inside]
Cont = [[1920, 2140, 2080, 2300]]

[past]
Cont = [[1920, 2135, 2080, 2295]]
