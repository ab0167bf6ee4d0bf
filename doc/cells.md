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

## CMP42_X1

CMP42_X1 is the 4-2 compressor of the paper "A low-power and high-speed Wallace 10x10 Multiplier based on 4-2 Compressors" (section II). The copy of the paper in `shared/references` has no figures, so the module and mux circuits of its Fig. 1, 2 and 4 are not available to us. The netlist in `cells/CMP42_X1.cdl` is reconstructed from the text of section II and from the plan's functions, and it is not a copy of the paper's transistor model.

| pin | dir | function |
|---|---|---|
| X1, X2, X3, X4 | in | weight 1 |
| CI | in | weight 1, carry from the neighbouring column |
| S | out | X1^X2^X3^X4^CI |
| CA | out | (X1^X2^X3^X4) ? CI : X4, weight 2 |
| CO | out | (X1^X2) ? X3 : X1, weight 2, independent of CI |

### Structure

Two XOR-XNOR modules make x12 = X1^X2 with its complement x12b, and x34 = X3^X4 with x34b. Each module inverts its first input (x1b, x3b). The XOR node has a transmission gate that passes the second input while the first is low, and a PMOS and NMOS pair, gated by the second input, that passes the first input or its complement and so gives the complement of the second input while the first is high. The XNOR node is built the same way with the controls swapped. In every state each of the two nodes has a transmission gate, or a PMOS passing VDD, or an NMOS passing VSS, so both reach the rails.

Four transmission-gate muxes follow:

- The XOR4 mux gives x = x12 ? x34b : x34, which is X1^X2^X3^X4, and an inverter gives xb.
- The CO mux gives cob = x12 ? x3b : x1b.
- The CA mux gives cab = x ? cib : x4b.
- The S mux gives sb = x ? CI : cib.

Each output is an inverter on cob, cab or sb. The muxes therefore pass the complements of what the outputs need, which takes two more inverters, one on CI (cib) and one on X4 (x4b).

| net | value | drives gates |
|---|---|---|
| x1b, x3b, x4b, cib | !X1, !X3, !X4, !CI | x1b and x3b only |
| x12, x12b | X1^X2 and its complement | yes |
| x34, x34b | X3^X4 and its complement | no, data of the XOR4 mux |
| x, xb | X1^X2^X3^X4 and its complement | yes |
| cob, cab, sb | !CO, !CA, !S | yes, the output inverters |

The paper selects the S mux by CI, which it expects to arrive early, and passes the XOR4 result as data. We select it by x instead, because x as data also has to charge sb and the S inverter through a second transmission gate, which slows x for the CA mux as well. Both variants were simulated as schematics without parasitics in ngspice 45 at tt, with a 10 fF load and a 100 ps input slew, over every side state of every arc. That run was a scratch bench and is not committed. The table gives the slower edge in the slowest side state.

| arc | x selects (CMP42_X1) | CI selects |
|---|---|---|
| X1 to S | 642 ps | 636 ps |
| X3 to S | 682 ps | 744 ps |
| CI to S | 239 ps | 306 ps |
| X1 to CA | 630 ps | 695 ps |
| X3 to CA | 693 ps | 830 ps |
| CI to CA | 241 ps | 311 ps |
| X1 to CO | 389 ps | 389 ps |

Even if CI comes from the neighbouring compressor's CO, 389 ps after the X inputs, the X3 paths still set the slowest output, at 693 ps with x selecting and 830 ps with CI selecting.

### Transistor count

The paper counts two 8T XOR-XNOR modules and four 6T muxes.

| part | paper | CMP42_X1 |
|---|---|---|
| XOR-XNOR module X1 X2 | 8 | 10 |
| XOR-XNOR module X3 X4 | 8 | 10 |
| XOR4 mux | 6 | 6 (4 in the gates, xb inverter) |
| S mux | 6 | 6 (4 in the gates, S inverter) |
| CA mux | 6 | 6 (4 in the gates, CA inverter) |
| CO mux | 6 | 6 (4 in the gates, CO inverter) |
| CI and X4 inverters | | 4 |
| total | 40 | 48 |

The paper's 6T mux is a 4T transmission-gate mux with an inverter for its select. None of our muxes needs a select inverter, because x12b and xb already exist, so each mux spends its two devices on an inverter at its output instead. The eight devices over the paper's 40 are these:

| addition | devices | reason |
|---|---|---|
| fifth and sixth device on each XOR and XNOR node, two modules | 4 | FS.1. Without the figure the paper's 8T module cannot be checked for full swing, and the 10T module above reaches both rails in every state. |
| inverter on CI | 2 | SR-1. The S and CA outputs are inverters, so their muxes need cib. |
| inverter on X4 | 2 | SR-1. The CA mux needs x4b, and the X3 X4 module inverts only X3. |

The output inverters use NMOS w = 1.0 um and PMOS w = 2.0 um, as HV_INV_X1 does. The other inverters use 0.5 um and 1.0 um, and every transmission gate and pair device uses 0.6 um and 1.2 um. Every device has ng = 1 and m = 1.

### Sensitive pairs

| pair | reason |
|---|---|
| x12, x12b | complementary XOR and XNOR nodes of the X1 X2 module, which select the XOR4 and CO muxes |
| x34, x34b | complementary XOR and XNOR nodes of the X3 X4 module, which are the data of the XOR4 mux |

x and xb are not listed. xb follows x through an inverter, so a strike on both drains gives no upset that a strike on x alone does not already give.

### Placement stages

The stages abut from left to right in this order. The CO mux sits between the two modules, where x1b, x3b, x12 and x12b all meet, x34 and x34b run only from stage 3 into stage 4, and x and xb stay within the last three stages. The NMOS and PMOS devices of every transmission gate are in the same stage.

| stage | devices | contents |
|---|---|---|
| 1 | 10 | X1 X2 module |
| 2 | 6 | CO mux and CO inverter |
| 3 | 12 | X3 X4 module and the X4 inverter |
| 4 | 6 | XOR4 mux and xb inverter |
| 5 | 8 | CA mux, CA inverter and the CI inverter |
| 6 | 6 | S mux and S inverter |

### Schematic check

The schematic was converted to SPICE without parasitics and run in ngspice 45 with the kit's `cornerMOShv.lib`, with one `.op` deck at tt (3.3 V, 25 C) and one at ss (3.0 V, 125 C), each holding one copy of the cell for each of the 32 input states. S, CA and CO matched their functions in every state at both corners. Every net that drives a gate settled within 0.01 mV of its rail. The worst was x at 9.8 nV in state X1=0 X2=0 X3=1 X4=1 CI=0 at tt, and x at 1.4 uV in the same state at ss. That bench is not committed either. Its figures come from the schematic and not from the extracted netlist, so signoff's logic check and the FS.1 test still apply to the layout.
