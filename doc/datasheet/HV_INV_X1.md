Written by `python -m jigsaw.datasheet` (`make datasheets`) from the sources named under each section. Do not edit it by hand.

# HV_INV_X1

HV_INV_X1 is the library's inverter, NMOS w = 1.0 um and PMOS w = 2.0 um. Its input is the load unit of the delay figures and of the critical-charge bench.

## Function and ports

| pin | direction | function | capacitance at tt (fF) |
|---|---|---|---|
| A | input |  | 6.68 |
| Y | output | `!A` |  |
| VDD | inout | power |  |
| VSS | inout | ground |  |

Source: `cells/HV_INV_X1.toml`, and `make lib`, Liberty `lib/jigsaw_hv_tt_3p30V_25C.lib`

## Transistor count

HV_INV_X1 has 2 transistors. It is not taken from a paper, so there is no paper count to compare with.

Source: `cells/HV_INV_X1.cdl`

## Area

The cell is 1.92 um wide and 9.24 um high, 17.74 um2.

Source: `make views`, LEF `lef/HV_INV_X1.lef`

## Delay

The worst arc at each corner is the largest `cell_rise` or `cell_fall` over every arc of the cell, interpolated bilinearly at an input transition of 0.1 ns and a load of 4 HV_INV_X1 inputs, which is 4 times the capacitance of HV_INV_X1 pin A in the Liberty of that corner.

| corner | arc | load (fF) | delay (ps) |
|---|---|---|---|
| tt | A to Y, Y rising | 26.7 | 147 |
| ss | A to Y, Y rising | 25.8 | 205 |
| ff | A to Y, Y rising | 27.8 | 115 |

Source: `make lib`, Liberty `lib/jigsaw_hv_tt_3p30V_25C.lib`, `lib/jigsaw_hv_ss_3p00V_125C.lib` and `lib/jigsaw_hv_ff_3p60V_m40C.lib`

## Standby leakage

The power drawn from VDD in every legal input state, with the states of the least and the greatest.

| corner | states | least (pW) | in state | mean (pW) | greatest (pW) | in state |
|---|---|---|---|---|---|---|
| tt | 2 | 0.393 | A=0 | 0.637 | 0.880 | A=1 |
| ss | 2 | 26.2 | A=0 | 72.3 | 118 | A=1 |

Source: `make dc` from `build/extracted/HV_INV_X1.spice`, sha256 4134d1928755…

## Critical charge

Each node was struck at tt by a double-exponential current with time constants of 5 ps (rise) and 50 ps (fall), with 4 HV_INV_X1 inputs on each output. Its legal input states are grouped into classes by the node's level, the devices on it, the levels and devices of the nets next to it and of each mux that it selects, and whether forcing it to the other level moves an output or breaks a 1-hot group. The charge was bisected in one state of every class of the last kind and in the state that a 50 fC screen found weakest, and the state given is the one that upsets at the least charge. The node holds the held charge and upsets at the upset charge there. The weakest node comes first.

| node | level | state | held (fC) | upset (fC) |
|---|---|---|---|---|
| Y | 1 | A=0 | 88 | 91 |

Source: `make qcrit-screen`, record `qcrit/HV_INV_X1.toml` on the netlist with sha256 2c9be6dcfb5e…

## HR.2 pairs

HV_INV_X1 has no sensitive pair, so the checker writes no HR.2 report for it.

Source: `[placement] sensitive` of `cells/HV_INV_X1.toml`

## Layout

![HV_INV_X1 layout](HV_INV_X1.png)

Source: `make views`, GDS `build/gds/HV_INV_X1.gds`, drawn by KLayout with the kit's `sg13g2.lyp`
