rule = "Gat.a3"
drawn_for = 450

[common]
include = ["ptap_ring.toml"]
Activ = [[1000, 1000, 3000, 2000]]

[inside]
GatPoly = [[1775, 820, 2225, 2180]]

[past]
GatPoly = [[1775, 820, 2220, 2180]]

# a gate outside ThickGateOx is a 1.2 V device, which the library never draws
[past_thin_oxide]
drop = ["ThickGateOx"]
GatPoly = [[1775, 820, 2225, 2180]]
expect = ["Gat.a3", "TGO.a"]
