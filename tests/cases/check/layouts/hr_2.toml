# Two NMOS in one Activ share their VSS source, with drains X (left) and Z (right).
# The drains are 1500 nm apart inside the limit and 1495 nm past it. Nets are named by the
# Metal1 labels in the label cases and by hr_2.cdl in the schematic cases, where X and Z
# carry no label.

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
    [1070, 1300, 1230, 1900],
    [2010, 0, 2170, 1650],
    [2950, 1300, 3110, 1900],
]
labels = [["A", 1565, 2500], ["VSS", 2000, 180]]

[inside_labels]
Activ = [[1000, 1000, 3180, 2000]]
GatPoly = [[2390, 820, 2840, 2370]]
Cont = [[2535, 2140, 2695, 2300]]
Metal1 = [[2535, 2090, 2695, 2700]]
labels = [["B", 2615, 2500], ["X", 1150, 1600], ["Z", 3030, 1600]]

[past_labels]
Activ = [[1000, 1000, 3180, 2000]]
GatPoly = [[2385, 820, 2835, 2370]]
Cont = [[2530, 2140, 2690, 2300]]
Metal1 = [[2530, 2090, 2690, 2700]]
labels = [["B", 2610, 2500], ["X", 1150, 1600], ["Z", 3030, 1600]]

[inside_schematic]
schematic = "hr_2.cdl"
Activ = [[1000, 1000, 3180, 2000]]
GatPoly = [[2390, 820, 2840, 2370]]
Cont = [[2535, 2140, 2695, 2300]]
Metal1 = [[2535, 2090, 2695, 2700]]
labels = [["B", 2615, 2500]]

[past_schematic]
schematic = "hr_2.cdl"
Activ = [[1000, 1000, 3180, 2000]]
GatPoly = [[2385, 820, 2835, 2370]]
Cont = [[2530, 2140, 2690, 2300]]
Metal1 = [[2530, 2090, 2690, 2700]]
labels = [["B", 2610, 2500]]

# without labels on X and Z and without a schematic the pair cannot be found
[past_unnamed]
Activ = [[1000, 1000, 3180, 2000]]
GatPoly = [[2390, 820, 2840, 2370]]
Cont = [[2535, 2140, 2695, 2300]]
Metal1 = [[2535, 2090, 2695, 2700]]
labels = [["B", 2615, 2500]]

# a schematic whose second NMOS is driven by A does not match the layout
[past_mismatch]
schematic = "hr_2_mismatch.cdl"
Activ = [[1000, 1000, 3180, 2000]]
GatPoly = [[2390, 820, 2840, 2370]]
Cont = [[2535, 2140, 2695, 2300]]
Metal1 = [[2535, 2090, 2695, 2700]]
labels = [["B", 2615, 2500]]
