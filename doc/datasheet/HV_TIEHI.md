Written by `python -m jigsaw.datasheet` (`make datasheets`) from the sources named under each section. Do not edit it by hand.

# HV_TIEHI

HV_TIEHI drives HI to VDD through the channel of a PMOS whose gate node lo is held at VSS by an NMOS on HI, with a diode-connected NMOS that pulls lo down from power-up. No gate is tied to a rail.

## Function and ports

| pin | direction | function | capacitance at tt (fF) |
|---|---|---|---|
| HI | output | `1` |  |
| VDD | inout | power |  |
| VSS | inout | ground |  |

Source: `cells/HV_TIEHI.toml`, and `make lib`, Liberty `lib/jigsaw_hv_tt_3p30V_25C.lib`

## Transistor count

HV_TIEHI has 3 transistors. It is not taken from a paper, so there is no paper count to compare with.

Source: `cells/HV_TIEHI.cdl`

## Area

The cell is 3.36 um wide and 9.24 um high, 31.05 um2.

Source: `make views`, LEF `lef/HV_TIEHI.lef`

## Delay

HV_TIEHI has no input, so its constant output has no timing arc.

Source: `make lib`, Liberty `lib/jigsaw_hv_tt_3p30V_25C.lib`, `lib/jigsaw_hv_ss_3p00V_125C.lib` and `lib/jigsaw_hv_ff_3p60V_m40C.lib`

## Standby leakage

The power drawn from VDD in every legal input state, with the states of the least and the greatest.

| corner | states | least (pW) | in state | mean (pW) | greatest (pW) | in state |
|---|---|---|---|---|---|---|
| tt | 1 | 0 | no input | 0 | 0 | no input |
| ss | 1 | 0 | no input | 0 | 0 | no input |

A leakage of 0 is a supply current under 1e-15 A, which the operating point does not resolve.

Source: `make dc` from `build/extracted/HV_TIEHI.spice`, sha256 f32eb9631e0a…

## Critical charge

Each node was struck at tt by a double-exponential current with time constants of 5 ps (rise) and 50 ps (fall), with 4 HV_INV_X1 inputs on each output. Its legal input states are grouped into classes by the node's level, the devices on it, the levels and devices of the nets next to it and of each mux that it selects, and whether forcing it to the other level moves an output or breaks a 1-hot group. The charge was bisected in one state of every class of the last kind and in the state that a 50 fC screen found weakest, and the state given is the one that upsets at the least charge. The node holds the held charge and upsets at the upset charge there. The weakest node comes first.

| node | level | state | held (fC) | upset (fC) |
|---|---|---|---|---|
| HI | 1 | - | 94 | 97 |
| lo | 0 | - | 1024 | none |

Source: `make qcrit-screen`, record `qcrit/HV_TIEHI.toml` on the netlist with sha256 b99677f9f5e9…

## HR.2 pairs

HV_TIEHI has no sensitive pair, so the checker writes no HR.2 report for it.

Source: `[placement] sensitive` of `cells/HV_TIEHI.toml`

## Layout

![HV_TIEHI layout](HV_TIEHI.png)

Source: `make views`, GDS `build/gds/HV_TIEHI.gds`, drawn by KLayout with the kit's `sg13g2.lyp`
