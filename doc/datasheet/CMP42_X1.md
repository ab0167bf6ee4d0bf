Written by `python -m jigsaw.datasheet` (`make datasheets`) from the sources named under each section. Do not edit it by hand.

# CMP42_X1

CMP42_X1 is a 4-2 compressor built from two XOR-XNOR modules and four transmission-gate muxes, with an inverter driving each of S, CA and CO.

## Function and ports

| pin | direction | function | capacitance at tt (fF) |
|---|---|---|---|
| X1 | input |  | 34.4 |
| X2 | input |  | 32.2 |
| X3 | input |  | 63.8 |
| X4 | input |  | 66.0 |
| CI | input |  | 11.4 |
| S | output | `X1^X2^X3^X4^CI` |  |
| CA | output | `(X1^X2^X3^X4)&CI \| !(X1^X2^X3^X4)&X4` |  |
| CO | output | `(X1^X2)&X3 \| !(X1^X2)&X1` |  |
| VDD | inout | power |  |
| VSS | inout | ground |  |

Source: `cells/CMP42_X1.toml`, and `make lib`, Liberty `lib/jigsaw_hv_tt_3p30V_25C.lib`

## Transistor count

CMP42_X1 has 48 transistors against 40 in "A low-power and high-speed Wallace 10x10 Multiplier based on 4-2 Compressors, section II". The differences are:

| transistors | reason |
|---|---|
| +2 | XOR-XNOR module X1 X2 (FS.1): a transmission gate and a complementary pair on each of XOR and XNOR give a full level in every state |
| +2 | XOR-XNOR module X3 X4 (FS.1), as for X1 X2 |
| -2 | CA mux: its select complement xb comes from the XOR4 mux |
| -2 | CO mux: its select complement x12b comes from the first module |
| +6 | output inverters on S, CA and CO (SR-1): no input pin may have a channel path to an output pin |
| +2 | inverter on X4 (SR-1): the CA mux must pass the complement of X4 because of its output inverter |
| +8 | total |

Source: `cells/CMP42_X1.cdl`, and the `[datasheet]` table of `cells/CMP42_X1.toml`

## Area

The cell is 38.88 um wide and 9.24 um high, 359.25 um2.

Source: `make views`, LEF `lef/CMP42_X1.lef`

## Delay

The worst arc at each corner is the largest `cell_rise` or `cell_fall` over every arc of the cell, interpolated bilinearly at an input transition of 0.1 ns and a load of 4 HV_INV_X1 inputs, which is 4 times the capacitance of HV_INV_X1 pin A in the Liberty of that corner.

| corner | arc | load (fF) | delay (ps) |
|---|---|---|---|
| tt | X3 to S, S rising | 26.7 | 1280 |
| ss | X3 to S, S rising | 25.8 | 2030 |
| ff | X3 to S, S rising | 27.8 | 879 |

Source: `make lib`, Liberty `lib/jigsaw_hv_tt_3p30V_25C.lib`, `lib/jigsaw_hv_ss_3p00V_125C.lib` and `lib/jigsaw_hv_ff_3p60V_m40C.lib`

## Standby leakage

The power drawn from VDD in every legal input state, with the states of the least and the greatest. CMP42_X1 (X1 to X4) and BPC51_X1 (A1) also draw current from the drivers of these inputs through channels, which these figures leave out.

| corner | states | least (pW) | in state | mean (pW) | greatest (pW) | in state |
|---|---|---|---|---|---|---|
| tt | 32 | 5.59 | X1=1,X2=1,X3=1,X4=0,CI=0 | 7.57 | 9.27 | X1=1,X2=0,X3=0,X4=0,CI=1 |
| ss | 32 | 772 | X1=1,X2=1,X3=1,X4=0,CI=0 | 1000 | 1260 | X1=1,X2=0,X3=0,X4=0,CI=1 |

Source: `make dc` from `build/extracted/CMP42_X1.spice`, sha256 f644a97b6606…

## Critical charge

Each node was struck at tt by a double-exponential current with time constants of 5 ps (rise) and 50 ps (fall), with 4 HV_INV_X1 inputs on each output. Its legal input states are grouped into classes by the node's level, the devices on it, the levels and devices of the nets next to it and of each mux that it selects, and whether forcing it to the other level moves an output or breaks a 1-hot group. The charge was bisected in one state of every class of the last kind and in the state that a 50 fC screen found weakest, and the state given is the one that upsets at the least charge. The node holds the held charge and upsets at the upset charge there. The weakest node comes first.

| node | level | state | held (fC) | upset (fC) |
|---|---|---|---|---|
| cob | 0 | X1=1,X2=1,X3=1,X4=1,CI=1 | 60 | 63 |
| cab | 0 | X1=1,X2=1,X3=1,X4=1,CI=1 | 61 | 64 |
| sb | 0 | X1=1,X2=1,X3=1,X4=1,CI=1 | 61 | 64 |
| x4b | 0 | X1=1,X2=1,X3=1,X4=1,CI=1 | 80 | 83 |
| CO | 1 | X1=1,X2=1,X3=1,X4=1,CI=1 | 90 | 93 |
| S | 1 | X1=1,X2=1,X3=1,X4=1,CI=1 | 90 | 93 |
| CA | 1 | X1=1,X2=1,X3=1,X4=1,CI=1 | 91 | 94 |
| x | 1 | X1=0,X2=1,X3=0,X4=0,CI=0 | 103.95 | 107.06 |
| cib | 0 | X1=1,X2=0,X3=1,X4=1,CI=1 | 105.93 | 109.08 |
| xb | 0 | X1=0,X2=1,X3=0,X4=0,CI=0 | 107.91 | 111.1 |
| x1b | 1 | X1=0,X2=0,X3=0,X4=1,CI=0 | 115.83 | 119.18 |
| x3b | 0 | X1=1,X2=0,X3=1,X4=1,CI=1 | 119.79 | 123.22 |
| x34b | 1 | X1=0,X2=1,X3=0,X4=0,CI=0 | 137.61 | 141.4 |
| x34 | 0 | X1=0,X2=0,X3=1,X4=1,CI=0 | 144.54 | 148.47 |
| x12b | 1 | X1=0,X2=0,X3=1,X4=1,CI=1 | 170.28 | 174.73 |
| x12 | 0 | X1=0,X2=0,X3=1,X4=0,CI=0 | 409.86 | 419.15 |

Source: `make qcrit-screen`, record `qcrit/CMP42_X1.toml` on the netlist with sha256 a7382b4809ed…

## HR.2 pairs

HR.2 keeps the drains of the two nets of each sensitive pair at least 1.5 um apart in each row. The spacing is the least distance between them, measured by the checker on the GDS.

| pair | row | drain spacing (um) | limit (um) |
|---|---|---|---|
| x12, x12b | NMOS | 2.370 | 1.5 |
| x12, x12b | PMOS | 2.320 | 1.5 |
| x34, x34b | NMOS | 2.370 | 1.5 |
| x34, x34b | PMOS | 2.320 | 1.5 |

Source: `make views`, the checker's report `build/check/CMP42_X1.hr2.tsv`

## Layout

![CMP42_X1 layout](CMP42_X1.png)

Source: `make views`, GDS `build/gds/CMP42_X1.gds`, drawn by KLayout with the kit's `sg13g2.lyp`
