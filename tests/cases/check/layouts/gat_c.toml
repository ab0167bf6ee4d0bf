rule = "Gat.c"
drawn_for = 180

[common]
include = ["ptap_ring.toml"]
Activ = [[1000, 1000, 3000, 2000]]

[inside]
GatPoly = [[1775, 820, 2225, 2180]]

[past]
GatPoly = [[1775, 825, 2225, 2180]]

[past_no_cap]
GatPoly = [[1775, 1100, 2225, 1900]]
