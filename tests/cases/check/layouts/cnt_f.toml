rule = "Cnt.f"
drawn_for = 110

[common]
include = ["ptap_ring.toml"]
Activ = [[1000, 1000, 3000, 2000]]
GatPoly = [[1775, 820, 2225, 2180]]
Metal1 = [[1500, 1300, 1670, 1900]]

[inside]
Cont = [[1505, 1420, 1665, 1580]]

[past]
Cont = [[1510, 1420, 1670, 1580]]
