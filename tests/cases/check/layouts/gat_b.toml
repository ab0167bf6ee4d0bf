rule = "Gat.b"
drawn_for = 180

[common]
include = ["ptap_ring.toml"]
Activ = [[1000, 1000, 3000, 2000]]
GatPoly = [[1100, 820, 1550, 2180]]

[inside]
GatPoly = [[1730, 820, 2180, 2180]]

[past]
GatPoly = [[1725, 820, 2175, 2180]]
