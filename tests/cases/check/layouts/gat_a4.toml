rule = "Gat.a4"
drawn_for = 400

[common]
include = ["ntap_ring.toml"]
Activ = [[1000, 1000, 3000, 2000]]
pSD = [[900, 900, 3100, 2100]]

[inside]
GatPoly = [[1800, 820, 2200, 2180]]

[past]
GatPoly = [[1800, 820, 2195, 2180]]

# PMOS gates with no NWell have no ntap ring to sit in
[past_no_nwell]
drop = ["NWell"]
GatPoly = [[1800, 820, 2200, 2180]]
expect = ["HR.1"]
