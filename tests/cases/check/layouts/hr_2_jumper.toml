# The devices of hr_2.toml, with the second gate on X. The drain of X reaches that gate only
# through a Metal2 jumper: Via1 on a landing at the top of the drain riser, and Via1 on a Metal1
# trunk that runs from the gate pad. Drains 1500 nm apart are inside the limit, 1495 nm past it.

rule = "HR.2"
drawn_for = 1500
sensitive = [["X", "Z"]]

[common]
include = ["ptap_ring.toml"]
GatPoly = [[1340, 820, 1790, 2370]]
Cont = [
    [1485, 2140, 1645, 2300],
    [1070, 1420, 1230, 1580],
    [2010, 1420, 2170, 1580],
    [2950, 1420, 3110, 1580],
]
Metal1 = [
    [1485, 2090, 1645, 2700],
    [1070, 1300, 1230, 2340],
    [1045, 2050, 1255, 2340],
    [2010, 0, 2170, 1650],
    [2950, 1300, 3110, 1900],
    [1005, 2960, 2600, 3170],
]
Via1 = [[1055, 2100, 1245, 2290], [1055, 2970, 1245, 3160]]
Metal2 = [[1050, 2050, 1250, 3210]]
labels = [["A", 1565, 2500], ["VSS", 2000, 180]]

[inside_schematic]
schematic = "hr_2_jumper.cdl"
Activ = [[1000, 1000, 3180, 2000]]
GatPoly = [[2390, 820, 2840, 2370]]
Cont = [[2535, 2140, 2695, 2300]]
Metal1 = [[2535, 2090, 2695, 3170]]

[past_schematic]
schematic = "hr_2_jumper.cdl"
Activ = [[1000, 1000, 3180, 2000]]
GatPoly = [[2385, 820, 2835, 2370]]
Cont = [[2530, 2140, 2690, 2300]]
Metal1 = [[2530, 2090, 2690, 3170]]
messages = ["drains of X and Z in the NMOS row are 1495 nm apart"]

# Without the jumper X falls apart into the drain and the gate, so the schematic does not match.
# The Via1 left behind are not covered by Metal2.
[past_no_jumper_schematic]
schematic = "hr_2_jumper.cdl"
drop = ["Metal2"]
expect = ["HR.2", "M2.c1"]
Activ = [[1000, 1000, 3180, 2000]]
GatPoly = [[2390, 820, 2840, 2370]]
Cont = [[2535, 2140, 2695, 2300]]
Metal1 = [[2535, 2090, 2695, 3170]]
messages = ["does not match the schematic"]

# X is labelled on the trunk only, so the drain is found through the jumper
[inside_labels]
Activ = [[1000, 1000, 3180, 2000]]
GatPoly = [[2390, 820, 2840, 2370]]
Cont = [[2535, 2140, 2695, 2300]]
Metal1 = [[2535, 2090, 2695, 3170]]
labels = [["X", 2000, 3065], ["Z", 3030, 1600]]

[past_labels]
Activ = [[1000, 1000, 3180, 2000]]
GatPoly = [[2385, 820, 2835, 2370]]
Cont = [[2530, 2140, 2690, 2300]]
Metal1 = [[2530, 2090, 2690, 3170]]
labels = [["X", 2000, 3065], ["Z", 3030, 1600]]
messages = ["drains of X and Z in the NMOS row are 1495 nm apart"]

[past_no_jumper_labels]
drop = ["Metal2"]
expect = ["HR.2", "M2.c1"]
Activ = [[1000, 1000, 3180, 2000]]
GatPoly = [[2390, 820, 2840, 2370]]
Cont = [[2535, 2140, 2695, 2300]]
Metal1 = [[2535, 2090, 2695, 3170]]
labels = [["X", 2000, 3065], ["Z", 3030, 1600]]
messages = ["net X has no diffusion next to a gate"]
