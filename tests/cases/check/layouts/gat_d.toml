rule = "Gat.d"
drawn_for = 70

[common]
include = ["ptap_ring.toml"]
Activ = [[1000, 1000, 3000, 2000]]

[inside]
GatPoly = [[770, 1000, 930, 2000]]

[past]
GatPoly = [[775, 1000, 935, 2000]]
