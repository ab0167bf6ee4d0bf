Written by `python -m jigsaw.datasheet` (`make datasheets`) from the sources named under each section. Do not edit it by hand.

# HV_BUF_X2

HV_BUF_X2 is two inverters, the first sized as HV_INV_X1 and the second as two HV_INV_X1 devices in parallel (NMOS 2 x 1.0 um, PMOS 2 x 2.0 um). It drives the operand fan-out of the multiplier block.

## Function and ports

| pin | direction | function | capacitance at tt (fF) |
|---|---|---|---|
| A | input |  | 7.72 |
| X | output | `A` |  |
| VDD | inout | power |  |
| VSS | inout | ground |  |

Source: `cells/HV_BUF_X2.toml`, and `make lib`, Liberty `lib/jigsaw_hv_tt_3p30V_25C.lib`

## Transistor count

HV_BUF_X2 has 6 transistors. It is not taken from a paper, so there is no paper count to compare with.

Source: `cells/HV_BUF_X2.cdl`

## Area

The cell is 3.84 um wide and 9.24 um high, 35.48 um2.

Source: `make views`, LEF `lef/HV_BUF_X2.lef`

## Delay

The worst arc at each corner is the largest `cell_rise` or `cell_fall` over every arc of the cell, interpolated bilinearly at an input transition of 0.1 ns and a load of 4 HV_INV_X1 inputs, which is 4 times the capacitance of HV_INV_X1 pin A in the Liberty of that corner.

| corner | arc | load (fF) | delay (ps) |
|---|---|---|---|
| tt | A to X, X falling | 26.7 | 183 |
| ss | A to X, X falling | 25.8 | 259 |
| ff | A to X, X falling | 27.8 | 143 |

Source: `make lib`, Liberty `lib/jigsaw_hv_tt_3p30V_25C.lib`, `lib/jigsaw_hv_ss_3p00V_125C.lib` and `lib/jigsaw_hv_ff_3p60V_m40C.lib`

## Standby leakage

The power drawn from VDD in every legal input state, with the states of the least and the greatest.

| corner | states | least (pW) | in state | mean (pW) | greatest (pW) | in state |
|---|---|---|---|---|---|---|
| tt | 2 | 1.65 | A=1 | 1.90 | 2.15 | A=0 |
| ss | 2 | 170 | A=1 | 216 | 261 | A=0 |

Source: `make dc` from `build/extracted/HV_BUF_X2.spice`, sha256 abc8175572b6…

## Critical charge

Each node was struck at tt by a double-exponential current with time constants of 5 ps (rise) and 50 ps (fall), with 4 HV_INV_X1 inputs on each output. Its legal input states are grouped into classes by the node's level, the devices on it, the levels and devices of the nets next to it and of each mux that it selects, and whether forcing it to the other level moves an output or breaks a 1-hot group. The charge was bisected in one state of every class of the last kind and in the state that a 50 fC screen found weakest, and the state given is the one that upsets at the least charge. The node holds the held charge and upsets at the upset charge there. The weakest node comes first.

| node | level | state | held (fC) | upset (fC) |
|---|---|---|---|---|
| ab | 1 | A=0 | 93 | 96 |
| X | 1 | A=1 | 129.69 | 133.32 |

Source: `make qcrit-screen`, record `qcrit/HV_BUF_X2.toml` on the netlist with sha256 c882b24c55b1…

## HR.2 pairs

HV_BUF_X2 has no sensitive pair, so the checker writes no HR.2 report for it.

Source: `[placement] sensitive` of `cells/HV_BUF_X2.toml`

## Layout

![HV_BUF_X2 layout](HV_BUF_X2.png)

Source: `make views`, GDS `build/gds/HV_BUF_X2.gds`, drawn by KLayout with the kit's `sg13g2.lyp`
