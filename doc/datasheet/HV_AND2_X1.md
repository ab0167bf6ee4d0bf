Written by `python -m jigsaw.datasheet` (`make datasheets`) from the sources named under each section. Do not edit it by hand.

# HV_AND2_X1

HV_AND2_X1 is a NAND2 followed by an inverter, with the series NMOS at 1.2 um and the inverter sized as HV_INV_X1. It forms the partial products of the multiplier block.

## Function and ports

| pin | direction | function | capacitance at tt (fF) |
|---|---|---|---|
| A | input |  | 6.63 |
| B | input |  | 6.11 |
| X | output | `A&B` |  |
| VDD | inout | power |  |
| VSS | inout | ground |  |

Source: `cells/HV_AND2_X1.toml`, and `make lib`, Liberty `lib/jigsaw_hv_tt_3p30V_25C.lib`

## Transistor count

HV_AND2_X1 has 6 transistors. It is not taken from a paper, so there is no paper count to compare with.

Source: `cells/HV_AND2_X1.cdl`

## Area

The cell is 4.32 um wide and 9.24 um high, 39.92 um2.

Source: `make views`, LEF `lef/HV_AND2_X1.lef`

## Delay

The worst arc at each corner is the largest `cell_rise` or `cell_fall` over every arc of the cell, interpolated bilinearly at an input transition of 0.1 ns and a load of 4 HV_INV_X1 inputs, which is 4 times the capacitance of HV_INV_X1 pin A in the Liberty of that corner.

| corner | arc | load (fF) | delay (ps) |
|---|---|---|---|
| tt | B to X, X falling | 26.7 | 249 |
| ss | B to X, X falling | 25.8 | 355 |
| ff | B to X, X falling | 27.8 | 194 |

Source: `make lib`, Liberty `lib/jigsaw_hv_tt_3p30V_25C.lib`, `lib/jigsaw_hv_ss_3p00V_125C.lib` and `lib/jigsaw_hv_ff_3p60V_m40C.lib`

## Standby leakage

The power drawn from VDD in every legal input state, with the states of the least and the greatest.

| corner | states | least (pW) | in state | mean (pW) | greatest (pW) | in state |
|---|---|---|---|---|---|---|
| tt | 4 | 0.965 | A=0,B=0 | 1.28 | 1.57 | A=1,B=1 |
| ss | 4 | 127 | A=0,B=0 | 149 | 177 | A=1,B=1 |

Source: `make dc` from `build/extracted/HV_AND2_X1.spice`, sha256 f438783b0692…

## Critical charge

Each node was struck at tt by a double-exponential current with time constants of 5 ps (rise) and 50 ps (fall), with 4 HV_INV_X1 inputs on each output. Its legal input states are grouped into classes by the node's level, the devices on it, the levels and devices of the nets next to it and of each mux that it selects, and whether forcing it to the other level moves an output or breaks a 1-hot group. The charge was bisected in one state of every class of the last kind and in the state that a 50 fC screen found weakest, and the state given is the one that upsets at the least charge. The node holds the held charge and upsets at the upset charge there. The weakest node comes first.

| node | level | state | held (fC) | upset (fC) |
|---|---|---|---|---|
| nb | 1 | A=0,B=1 | 62 | 65 |
| ns | 1 | A=1,B=0 | 70 | 73 |
| X | 1 | A=1,B=1 | 89 | 92 |

Source: `make qcrit-screen`, record `qcrit/HV_AND2_X1.toml` on the netlist with sha256 7c0a9babe2e2…

## HR.2 pairs

HV_AND2_X1 has no sensitive pair, so the checker writes no HR.2 report for it.

Source: `[placement] sensitive` of `cells/HV_AND2_X1.toml`

## Layout

![HV_AND2_X1 layout](HV_AND2_X1.png)

Source: `make views`, GDS `build/gds/HV_AND2_X1.gds`, drawn by KLayout with the kit's `sg13g2.lyp`
