# Cells

All cells use `sg13_hv_nmos` at l = 0.45 um and `sg13_hv_pmos` at l = 0.40 um, the kit's least lengths for 3.3 V devices, inside the rings of the template.

## Drawn

| cell | function | devices | width (um) |
|---|---|---|---|
| HV_INV_X1 | Y = !A | NMOS w = 1.0, PMOS w = 2.0 | 1.92 |
| HV_TAP | ties VSS to the substrate and VDD to the NWell | none | 0.96 |
| HV_FILL | fills a one-site gap and closes the rings | none | 0.48 |

## Rules for the cells to come

These hold for every cell of the plan and are written here before the cells are drawn.

- **Driven outputs.** Every output pin is driven by an inverter or buffer inside the cell, so that no input pin has a channel path to an output pin. Transmission-gate and pass-transistor outputs (CO and CA of CMP42_X1, S and C of the counters) would otherwise let a driver charge the next cell's input through two series gates, which a Liberty model with a fixed pin capacitance and a delay from an ideal ramp cannot describe. The datasheet counts these transistors on top of the paper's count.
- **1-hot arcs.** The U and V inputs of FA_1H move only in pairs, one line falling as another of its group rises. Their arcs are measured as such paired moves between legal states, with the two edges skewed in both orders, and each related pin takes the worst delay of its own edge. Only Q has single-input arcs.
