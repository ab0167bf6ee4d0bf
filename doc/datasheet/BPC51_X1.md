Written by `python -m jigsaw.datasheet` (`make datasheets`) from the sources named under each section. Do not edit it by hand.

# BPC51_X1

BPC51_X1 is a 5_1 borrow parallel counter that counts A1+A2+A3+A4+2·A5 with a 1-hot encoder and adds the in-stage carries Xi, Yi and Zi in an embedded full adder, with an inverter driving each of Xo, Yo, S and C.

## Function and ports

| pin | direction | function | capacitance at tt (fF) |
|---|---|---|---|
| A1 | input |  | 77.6 |
| A2 | input |  | 16.2 |
| A3 | input |  | 22.9 |
| A4 | input |  | 44.5 |
| A5 | input |  | 16.1 |
| Xi | input |  | 12.3 |
| Yi | input |  | 17.5 |
| Zi | input |  | 5.49 |
| Xo | output | `A1^A2^A3^A4` |  |
| Yo | output | `Xi^A5^(A1&A2)^(A1&A3)^(A1&A4)^(A2&A3)^(A2&A4)^(A3&A4)` |  |
| S | output | `Yi^(A1&A2&A3&A4 \| A5&((A1&A2)^(A1&A3)^(A1&A4)^(A2&A3)^(A2&A4)^(A3&A4)))` |  |
| C | output | `Yi&(A1&A2&A3&A4 \| A5&((A1&A2)^(A1&A3)^(A1&A4)^(A2&A3)^(A2&A4)^(A3&A4))) \| !Yi&Zi` |  |
| VDD | inout | power |  |
| VSS | inout | ground |  |

Source: `cells/BPC51_X1.toml`, and `make lib`, Liberty `lib/jigsaw_hv_tt_3p30V_25C.lib`

## Transistor count

BPC51_X1 has 106 transistors against 78 in "An Extra-Regular, Compact, Low-Power Multiplier Design Using Triple-Expansion Schemes and Borrow Parallel Counter Circuits, section 4". The differences are:

| transistors | reason |
|---|---|
| +18 | 1-hot encoder (FS.1 and the 1-hot test): a PMOS beside each of its 18 NMOS pass devices |
| +8 | output inverters on Xo, Yo, S and C (SR-1): no input pin may have a channel path to an output pin |
| +4 | second copy of each of the four pass devices of r0 (m = 2), which lifts its critical charge from 26 fC to 68 fC |
| -2 | static logic (the s0 and s1' NOR gates, the Q generator, the muxes and their inverters) in place of the paper's R restoration |
| +28 | total |

Source: `cells/BPC51_X1.cdl`, and the `[datasheet]` table of `cells/BPC51_X1.toml`

## Area

The cell is 93.6 um wide and 9.24 um high, 864.86 um2.

Source: `make views`, LEF `lef/BPC51_X1.lef`

## Delay

The worst arc at each corner is the largest `cell_rise` or `cell_fall` over every arc of the cell, interpolated bilinearly at an input transition of 0.1 ns and a load of 4 HV_INV_X1 inputs, which is 4 times the capacitance of HV_INV_X1 pin A in the Liberty of that corner.

| corner | arc | load (fF) | delay (ps) |
|---|---|---|---|
| tt | A2 to S, S falling | 26.7 | 2070 |
| ss | A2 to S, S falling | 25.8 | 3330 |
| ff | A2 to S, S rising | 27.8 | 1460 |

Source: `make lib`, Liberty `lib/jigsaw_hv_tt_3p30V_25C.lib`, `lib/jigsaw_hv_ss_3p00V_125C.lib` and `lib/jigsaw_hv_ff_3p60V_m40C.lib`

## Standby leakage

The power drawn from VDD in every legal input state, with the states of the least and the greatest. CMP42_X1 (X1 to X4) and BPC51_X1 (A1) also draw current from the drivers of these inputs through channels, which these figures leave out.

| corner | states | least (pW) | in state | mean (pW) | greatest (pW) | in state |
|---|---|---|---|---|---|---|
| tt | 256 | 14.2 | A1=1,A2=0,A3=0,A4=0,A5=1,Xi=0,Yi=1,Zi=0 | 18.1 | 21.8 | A1=0,A2=1,A3=1,A4=1,A5=1,Xi=0,Yi=1,Zi=0 |
| ss | 256 | 2090 | A1=1,A2=0,A3=1,A4=0,A5=0,Xi=0,Yi=0,Zi=0 | 2520 | 2940 | A1=0,A2=1,A3=1,A4=1,A5=1,Xi=1,Yi=1,Zi=1 |

Source: `make dc` from `build/extracted/BPC51_X1.spice`, sha256 46f9ccd5610f…

## Critical charge

Each node was struck at tt by a double-exponential current with time constants of 5 ps (rise) and 50 ps (fall), with 4 HV_INV_X1 inputs on each output. Its legal input states are grouped into classes by the node's level, the devices on it, the levels and devices of the nets next to it and of each mux that it selects, and whether forcing it to the other level moves an output or breaks a 1-hot group. The charge was bisected in one state of every class of the last kind and in the state that a 50 fC screen found weakest, and the state given is the one that upsets at the least charge. The node holds the held charge and upsets at the upset charge there. The weakest node comes first.

| node | level | state | held (fC) | upset (fC) |
|---|---|---|---|---|
| r2 | 1 | A1=1,A2=1,A3=0,A4=0,A5=1,Xi=0,Yi=1,Zi=0 | 57 | 60 |
| cb | 0 | A1=0,A2=1,A3=1,A4=1,A5=1,Xi=1,Yi=0,Zi=1 | 58 | 61 |
| h0 | 1 | A1=0,A2=0,A3=0,A4=1,A5=0,Xi=1,Yi=1,Zi=0 | 60 | 63 |
| r1 | 1 | A1=0,A2=0,A3=1,A4=0,A5=1,Xi=0,Yi=1,Zi=0 | 60 | 63 |
| r3 | 1 | A1=1,A2=1,A3=1,A4=0,A5=0,Xi=0,Yi=1,Zi=1 | 63 | 66 |
| yob | 0 | A1=0,A2=0,A3=1,A4=0,A5=1,Xi=0,Yi=1,Zi=0 | 64 | 67 |
| h1 | 1 | A1=0,A2=1,A3=0,A4=0,A5=1,Xi=1,Yi=0,Zi=0 | 65 | 68 |
| sb | 0 | A1=0,A2=0,A3=1,A4=0,A5=1,Xi=0,Yi=1,Zi=0 | 65 | 68 |
| h2 | 1 | A1=1,A2=1,A3=0,A4=0,A5=1,Xi=0,Yi=1,Zi=0 | 68 | 71 |
| r0 | 1 | A1=0,A2=0,A3=0,A4=0,A5=0,Xi=0,Yi=0,Zi=0 | 68 | 71 |
| s0b | 1 | A1=0,A2=0,A3=0,A4=0,A5=0,Xi=0,Yi=0,Zi=0 | 69 | 72 |
| zib | 0 | A1=0,A2=1,A3=1,A4=1,A5=1,Xi=1,Yi=0,Zi=1 | 76 | 79 |
| k0 | 1 | A1=0,A2=0,A3=0,A4=1,A5=0,Xi=1,Yi=1,Zi=0 | 78 | 81 |
| k2 | 1 | A1=1,A2=1,A3=0,A4=0,A5=1,Xi=0,Yi=1,Zi=0 | 79 | 82 |
| k1 | 1 | A1=0,A2=1,A3=0,A4=0,A5=1,Xi=1,Yi=0,Zi=0 | 82 | 85 |
| s1b | 1 | A1=0,A2=0,A3=0,A4=1,A5=0,Xi=1,Yi=1,Zi=0 | 83 | 86 |
| C | 1 | A1=0,A2=1,A3=1,A4=1,A5=1,Xi=1,Yi=0,Zi=1 | 90 | 93 |
| S | 1 | A1=0,A2=1,A3=1,A4=1,A5=1,Xi=1,Yi=0,Zi=1 | 90 | 93 |
| Xo | 1 | A1=0,A2=1,A3=1,A4=1,A5=1,Xi=1,Yi=0,Zi=1 | 90 | 93 |
| Yo | 1 | A1=0,A2=1,A3=1,A4=1,A5=1,Xi=1,Yi=0,Zi=1 | 90 | 93 |
| k3 | 1 | A1=1,A2=1,A3=1,A4=0,A5=0,Xi=0,Yi=1,Zi=1 | 92 | 95 |
| ns0 | 0 | A1=0,A2=0,A3=1,A4=0,A5=1,Xi=0,Yi=1,Zi=0 | 92 | 95 |
| s1pb | 1 | A1=0,A2=1,A3=0,A4=0,A5=1,Xi=1,Yi=0,Zi=0 | 93 | 96 |
| a2b | 1 | A1=1,A2=0,A3=0,A4=1,A5=0,Xi=1,Yi=0,Zi=0 | 94 | 97 |
| a1b | 0 | A1=1,A2=0,A3=1,A4=0,A5=0,Xi=0,Yi=1,Zi=0 | 95 | 98 |
| s1 | 0 | A1=0,A2=1,A3=1,A4=1,A5=1,Xi=1,Yi=0,Zi=1 | 96 | 99 |
| yib | 1 | A1=1,A2=1,A3=1,A4=1,A5=0,Xi=0,Yi=0,Zi=0 | 100.98 | 104.03 |
| q | 0 | A1=0,A2=0,A3=1,A4=0,A5=1,Xi=0,Yi=1,Zi=0 | 103.95 | 107.06 |
| qb | 0 | A1=1,A2=1,A3=0,A4=0,A5=1,Xi=0,Yi=1,Zi=0 | 104.94 | 108.07 |
| a4b | 0 | A1=0,A2=0,A3=0,A4=1,A5=0,Xi=1,Yi=1,Zi=0 | 117.81 | 121.2 |
| a3b | 0 | A1=1,A2=1,A3=1,A4=0,A5=0,Xi=0,Yi=1,Zi=1 | 125.73 | 129.28 |
| s1p | 1 | A1=1,A2=1,A3=1,A4=0,A5=1,Xi=1,Yi=0,Zi=1 | 136.62 | 140.39 |
| nqp | 0 | A1=1,A2=1,A3=1,A4=1,A5=0,Xi=0,Yi=1,Zi=0 | 139.59 | 143.42 |
| xib | 1 | A1=0,A2=0,A3=1,A4=0,A5=1,Xi=0,Yi=1,Zi=0 | 139.59 | 143.42 |
| nqa | 1 | A1=1,A2=1,A3=1,A4=0,A5=0,Xi=0,Yi=1,Zi=1 | 206.91 | 212.1 |
| nqc | 1 | A1=0,A2=0,A3=1,A4=0,A5=1,Xi=0,Yi=1,Zi=0 | 234.63 | 240.38 |
| ns1 | 0 | A1=1,A2=0,A3=0,A4=1,A5=0,Xi=1,Yi=0,Zi=0 | 483.12 | 493.89 |
| a5b | 1 | A1=0,A2=0,A3=0,A4=0,A5=0,Xi=0,Yi=0,Zi=0 | 1024 | none |

Source: `make qcrit-screen`, record `qcrit/BPC51_X1.toml` on the netlist with sha256 287573d0d13c…

## HR.2 pairs

HR.2 keeps the drains of the two nets of each sensitive pair at least 1.5 um apart in each row. The spacing is the least distance between them, measured by the checker on the GDS.

| pair | row | drain spacing (um) | limit (um) |
|---|---|---|---|
| h0, h1 | NMOS | 2.370 | 1.5 |
| h0, h1 | PMOS | 2.320 | 1.5 |
| h0, h2 | NMOS | 2.475 | 1.5 |
| h0, h2 | PMOS | 7.120 | 1.5 |
| h1, h2 | NMOS | 2.370 | 1.5 |
| h1, h2 | PMOS | 2.320 | 1.5 |
| k0, k1 | NMOS | 2.370 | 1.5 |
| k0, k1 | PMOS | 2.320 | 1.5 |
| k0, k2 | NMOS | 5.250 | 1.5 |
| k0, k2 | PMOS | 2.580 | 1.5 |
| k0, k3 | NMOS | 2.370 | 1.5 |
| k0, k3 | PMOS | 2.320 | 1.5 |
| k1, k2 | NMOS | 2.370 | 1.5 |
| k1, k2 | PMOS | 2.320 | 1.5 |
| k1, k3 | NMOS | 6.210 | 1.5 |
| k1, k3 | PMOS | 2.580 | 1.5 |
| k2, k3 | NMOS | 2.370 | 1.5 |
| k2, k3 | PMOS | 2.320 | 1.5 |
| r0, r1 | NMOS | 3.435 | 1.5 |
| r0, r1 | PMOS | 3.410 | 1.5 |
| r0, r2 | NMOS | 9.195 | 1.5 |
| r0, r2 | PMOS | 9.170 | 1.5 |
| r0, r3 | NMOS | 14.955 | 1.5 |
| r0, r3 | PMOS | 14.930 | 1.5 |
| r1, r2 | NMOS | 4.290 | 1.5 |
| r1, r2 | PMOS | 4.240 | 1.5 |
| r1, r3 | NMOS | 10.050 | 1.5 |
| r1, r3 | PMOS | 10.000 | 1.5 |
| r2, r3 | NMOS | 4.290 | 1.5 |
| r2, r3 | PMOS | 4.240 | 1.5 |
| s1b, s1 | NMOS | 2.370 | 1.5 |
| s1b, s1 | PMOS | 2.320 | 1.5 |
| qb, q | NMOS | 2.370 | 1.5 |
| qb, q | PMOS | 2.320 | 1.5 |

Source: `make views`, the checker's report `build/check/BPC51_X1.hr2.tsv`

## Layout

![BPC51_X1 layout](BPC51_X1.png)

Source: `make views`, GDS `build/gds/BPC51_X1.gds`, drawn by KLayout with the kit's `sg13g2.lyp`
