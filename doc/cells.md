# Cells

All cells use `sg13_hv_nmos` at l = 0.45 um and `sg13_hv_pmos` at l = 0.40 um, the kit's least lengths for 3.3 V devices, inside the rings of the template.

## Drawn

| cell | function | devices | width (um) |
|---|---|---|---|
| HV_INV_X1 | Y = !A | NMOS w = 1.0, PMOS w = 2.0 | 1.92 |
| HV_TAP | ties VSS to the substrate and VDD to the NWell | none | 0.96 |
| HV_FILL | fills a one-site gap and closes the rings | none | 0.48 |
| CMP42_X1 | 4-2 compressor: S, CA, CO | 48, NMOS w = 0.6 (1.0 in the output inverters), PMOS w = 1.2 (2.0) | 38.88 |
| BPC51_X1 | 5_1 borrow parallel counter: Xo, Yo, S, C | 106, NMOS w = 0.6 (1.0 in the output inverters, 1.2 in the R rotator), PMOS w = 1.2 (2.0 in the output inverters, the R rotator and the s0 NOR) | 93.60 |
| HV_AND2_X1 | X = A & B | 6, NAND2 with NMOS w = 1.2 and PMOS w = 1.2, then HV_INV_X1's pair | 4.32 |
| HV_BUF_X2 | X = A | 6, HV_INV_X1's pair, then that pair with m = 2 | 3.84 |
| HV_TIEHI | HI = 1 | 3, NMOS w = 1.0, PMOS w = 2.0 | 3.36 |
| HV_TIELO | LO = 0 | 3, NMOS w = 1.0, PMOS w = 2.0 | 2.88 |

## Rules for every cell

These hold for every cell of the plan. They were written before the cells were drawn.

- **Driven outputs.** Every output pin is driven by an inverter or buffer inside the cell, so that no input pin has a channel path to an output pin. Transmission-gate and pass-transistor outputs (CO and CA of CMP42_X1, S and C of the counters) would otherwise let a driver charge the next cell's input through two series gates, which a Liberty model with a fixed pin capacitance and a delay from an ideal ramp cannot describe. The datasheet counts these transistors on top of the paper's count.
- **1-hot arcs.** The U and V inputs of FA_1H move only in pairs, one line falling as another of its group rises. Their arcs are measured as such paired moves between legal states, with the two edges skewed in both orders, and each related pin takes the worst delay of its own edge. Only Q has single-input arcs.

## CMP42_X1

CMP42_X1 is the 4-2 compressor of "A low-power and high-speed Wallace 10x10 Multiplier based on 4-2 Compressors" (section II), built from two XOR-XNOR modules and four transmission-gate muxes. It has 48 transistors against the paper's 40. The copy of the paper has no figures, so its module, mux and compressor schematics (figures 1, 2 and 4) cannot be read from it. The netlist in `cells/CMP42_X1.cdl` is reconstructed from the text, which gives the parts, their transistor counts and the output equations.

| pin | direction | function |
|---|---|---|
| X1, X2, X3, X4 | input | weight 1 |
| CI | input | weight 1 |
| S | output | X1^X2^X3^X4^CI |
| CA | output | (X1^X2^X3^X4) ? CI : X4 |
| CO | output | (X1^X2) ? X3 : X1 |

### Structure

- The first XOR-XNOR module inverts X1 into x1b and drives x12 = X1^X2 and its complement x12b. Each of the two nodes has a transmission gate that passes X2, switched by X1 and x1b, and a PMOS and NMOS pair gated by X2 that passes X1 or x1b. In every state one of these paths drives a full level, and any other path that conducts passes the same level.
- The second module is the same circuit on X3 and X4, with x3b, x34 and x34b.
- The XOR4 mux passes x34b while x12 is high and x34 while it is low, which gives x = X1^X2^X3^X4. An inverter makes xb.
- The S mux is selected by CI, as in the paper, because the carry-in arrives before the data. It passes x while CI is high and xb while CI is low into sb, and the output inverter drives S. An inverter on CI makes cib.
- The CA mux is selected by x and xb and passes cib or x4b into cab, and the output inverter drives CA. An inverter on X4 makes x4b.
- The CO mux is selected by x12 and x12b and passes x3b or x1b into cob, and the output inverter drives CO.

Every mux leg is a full transmission gate, so every node that drives a gate settles at a rail. The output inverters invert, so each mux passes the complements of the levels its output needs. Output inverters use NMOS w = 1.0 um and PMOS w = 2.0 um, as HV_INV_X1 does. Every other device uses NMOS w = 0.6 um and PMOS w = 1.2 um.

### Transistor count

A 6T mux of the paper is two transmission gates and the inverter that makes the complement of its select.

| part | paper | ours | reason for the difference |
|---|---|---|---|
| XOR-XNOR module X1 X2 | 8 | 10 | FS.1. The text does not give the paper's module. Ours needs a transmission gate and a complementary pair on each of XOR and XNOR for a full level in every state, and the two devices over 8 are counted as FS.1 additions. |
| XOR-XNOR module X3 X4 | 8 | 10 | FS.1, as above |
| XOR4 mux | 6 | 6 | two transmission gates and the xb inverter |
| S mux | 6 | 6 | two transmission gates and the cib inverter |
| CA mux | 6 | 4 | its select complement xb comes from the XOR4 mux |
| CO mux | 6 | 4 | its select complement x12b comes from the first module |
| output inverters on S, CA and CO | | 6 | SR-1: no input pin may have a channel path to an output pin |
| inverter on X4 | | 2 | SR-1: the CA mux must pass the complement of X4 because of its output inverter |
| total | 40 | 48 | |

### Sensitive pairs

| pair | reason |
|---|---|
| x12, x12b | complementary XOR and XNOR nodes of the first module, driven apart, that select the CO and XOR4 muxes |
| x34, x34b | complementary XOR and XNOR nodes of the second module, driven apart, that feed the XOR4 mux |

Each of these nodes is driven from the inputs on its own path, so a strike can flip one of them alone. The other complementary nets (x and xb, CI and cib, and the data complements) are made by an inverter from their partner, so flipping both does no more than flipping the partner, and they are not listed.

### Layout

The cell is placed in six stages, left to right, and routed one z3 instance a stage (`doc/routing.md`). It starts at the 0.96 um contact pitch (`[placement] pitch = 960`), because at 0.83 um its first stage did not end within the resource limit in the first runs.

| stage | devices | contents | nets crossing to the next stage |
|---|---|---|---|
| 1 | 10 | first module | x12, x12b, x1b |
| 2 | 6 | CO mux and CO inverter | x12, x12b, x3b |
| 3 | 4 | XOR4 mux | x, x34, x34b, x3b |
| 4 | 10 | X3 inverter and second module | X4, x |
| 5 | 10 | xb inverter, X4 inverter, CA mux, CA inverter | cib, x, xb |
| 6 | 8 | CI inverter, S mux, S inverter | |

The XOR4 mux sits between the two modules, so that x12 and x12b end at it and only x passes the second module. In the other orders that were tried, the stage of the second module was UNSAT at 20 tracks, and at 20 tracks it was still UNSAT in this order after the two spacer columns that were tried. At 22 tracks this order routes with no widening, which set the template height (`doc/template.md`).

The build of the CMP42_X1 issue gave a cell 38.88 um wide (359.25 um2 from signoff's lvs), with 103 Metal2 jumpers, no poly bridge and no widening. Every placement solve ended OPTIMAL or proven INFEASIBLE, and the six routing instances ended SAT in 2.3, 3.7, 0.7, 4.3, 6.1 and 2.8 s (46 s of wall time for the whole cell, with placement).

### Full swing

The FS.1 test judges the DC tables of the netlist that `signoff extract` writes (`make fullswing`, and `tests/test_fullswing.py` in CI). Every node that drives a gate settles within 10% of a rail in all 32 input states at tt and ss. The worst node in the run of the CMP42_X1 issue was sb at ss, with X3 = X4 = CI = 1 and X1 = X2 = 0, at 0.0000 V (within 0.1 mV of VSS). Since the CI-cost issue, `tests/test_dc.py` also checks every output of the cell against `[logic]` in the DC tables, within 10% of VDD in all 32 states at tt, ss and ff.

### Characterisation

CMP42_X1 is characterised at tt, ss and ff (`doc/characterisation.md`). Each of its 13 arcs is one timing group with no `when`, `non_unate` for S and for X1 to X3 to CA, and `positive_unate` for X4 and CI to CA and for every pin to CO. The search of `make sides` timed the 16 side states of each pin at the twelve places and kept 22 (`doc/sides.md`). Its grids, chosen at tt, ss and ff together, run from 4 x 4 (X1) to 7 x 4 (CI), and the worst interpolation error is 0.90 of the allowance (X3 at ff). In the work tree of the pin-capacitance issue, `make lib` simulated 362, 345 and 374 side-state segments at tt, ss and ff for the tables and 13, 13 and 15 more for the pin capacitance, in 6.8 core-minutes. Its worst delay at tt with 0.1 ns inputs and 10 fF on each output is 1.20 ns, from X3 to S (`doc/compare.md`).

CA glitches through VDD/2 and back when X4 changes with X1 to X3 and CI low (eight side states and edges at tt). The XOR4 select and the mux data change together in these states, and the function holds CA at 0.

## BPC51_X1

BPC51_X1 is the 5_1 borrow parallel counter of "An Extra-Regular, Compact, Low-Power Multiplier Design Using Triple-Expansion Schemes and Borrow Parallel Counter Circuits" (section 4). It counts A1+A2+A3+A4+2·A5 = s0 + 2·s1 + 4·Q (equation E1) and adds s0, s1 and Q of three neighbouring counters in an embedded full adder. The copy of the paper has the text but not the figures, so the netlist in `cells/BPC51_X1.cdl` is designed here from the seven components that the section names. It has 106 transistors against the paper's 78.

| pin | direction | function |
|---|---|---|
| A1, A2, A3, A4 | input | weight 1 |
| A5 | input | borrow bit, weight 2 |
| Xi, Yi, Zi | input | in-stage carries from the counters above |
| Xo | output | s0 |
| Yo | output | Xi ^ s1 |
| S | output | Yi ^ Q |
| C | output | Yi ? Q : Zi |

The paper's Zo equals Xi, so the cell has no Zo pin. A block wires Xo of one counter to Zi of the counter two columns down.

### Structure

- Inverters make the complement of every input (a1b to a5b, xib, yib, zib).
- The 1-hot encoder is a chain of three rotators. The first turns A1 and a1b into the group h (h0, h1, h2) of A1+A2, the second turns h into the group k (k0 to k3) of A1+A2+A3, and the third rotates k by A4 into R (r0 to r3), the 1-hot code of (A1+A2+A3+A4) mod 4. Each line of a rotator is a 2:1 mux of full transmission gates, and a line whose other input would be a constant 0 has a transmission gate and an NMOS to VSS instead.
- s0 = r1 | r3 is a NOR and the output inverter, which drives Xo. r0 drives no gate, because the Q generator reads k3 & A4 rather than r0 & A1, which keeps A1 inside the first stage. Its transistors stay so that R is a whole 1-hot code, which the 1-hot test checks.
- s1' = r2 | r3 is a NOR (s1pb) and an inverter (s1p).
- The Q generator is one complex gate, qb = !(k3 & A4 | A5 & s1p), and an inverter makes q. k3 & A4 is the state with all four weight-1 inputs high, which R alone cannot tell from none.
- Adding-A5 is a mux selected by A5 that passes s1p or s1pb into s1b, the complement of s1 = s1' ^ A5, and an inverter makes s1. The Yo mux, selected by Xi, passes s1 or s1b into yob, and the output inverter drives Yo.
- The full adder is two muxes selected by Yi. The S mux passes q or qb into sb, and the C mux passes qb or zib into cb. The output inverters drive S and C.

Every mux leg is a full transmission gate and every other node is the output of a static gate, so every node that drives a gate, and every line of the three 1-hot groups, settles at a rail. Output inverters use NMOS w = 1.0 um and PMOS w = 2.0 um. The R rotator uses NMOS w = 1.2 um and PMOS w = 2.0 um, with two of each device on r0, and the PMOS of the s0 NOR use w = 2.0 um, for critical charge (below). Every other device uses NMOS w = 0.6 um and PMOS w = 1.2 um.

### Transistor count

The paper gives the total of 78 and says that about two thirds are NMOS, but not the count of each component. The table therefore gives our count for each component and the reason for each transistor that a pass-transistor design of the same parts would not have.

| part | ours | reason |
|---|---|---|
| input inverters | 16 | complements for the transmission gates and for the output inverters of C (zib) |
| encoder stage A2 (group h) | 10 | FS.1 and the 1-hot test: a PMOS beside each of the 4 NMOS pass devices, and an NMOS to VSS for the constant 0 of h0 and of h2 |
| encoder stage A3 (group k) | 14 | as above, 6 NMOS pass devices with their PMOS and 2 NMOS to VSS |
| encoder stage A4 (group R) | 20 | as above, 8 NMOS pass devices with their PMOS, and r0's four devices twice (m = 2) for critical charge |
| s0 and Xo | 6 | SR-1: Xo is an inverter output |
| s1' | 6 | NOR and inverter, both levels feed the Adding-A5 mux |
| Q generator | 10 | a static complex gate and its inverter |
| Adding-A5 (s1b, s1) | 6 | transmission-gate mux and inverter |
| Yo | 6 | mux and the SR-1 output inverter |
| S | 6 | mux and the SR-1 output inverter |
| C | 6 | mux and the SR-1 output inverter |
| total | 106 | 55 NMOS, 51 PMOS |

Against the paper, the 18 PMOS beside the encoder's pass devices are the FS.1 cost, the four output inverters (8) are the SR-1 cost, the second copies of r0's devices (4) are the critical-charge cost, and the rest is the static logic that takes the place of the paper's R restoration.

### Critical charge

The first screen of the cell as drawn with NMOS w = 0.6 um and PMOS w = 1.2 um throughout (`make qcrit-screen`, 184 classes of 38 nodes, bench of `doc/hardening.md`) found five nodes under the 50 fC limit. Each hot line of R is held only through a transmission gate from a line of k, so a strike that drains it meets the small capacitance of the line and one gate's resistance. r0 drives no gate and had the least capacitance of all. The NOR of s0 is held high through two stacked PMOS.

| node | weakest state before (A1..A5, Xi, Yi, Zi) | held before (fC) | change | held after (fC) |
|---|---|---|---|---|
| r0 | 00000000 | 26 | R rotator w doubled (PMOS 2.0 um), r0's devices twice | 68 |
| r2 | 11000000 | 41 | R rotator w doubled | 57 |
| r1 | 00101010 | 42 | R rotator w doubled | 60 |
| r3 | 11100000 | 48 | R rotator w doubled | 63 |
| s0b | 00000000 | 49 | s0 NOR PMOS w = 2.0 um | 69 |

The widths were chosen on copies of the extracted netlist with scaled devices before the layout was changed. The R rotator at NMOS w = 1.2 um and PMOS w = 2.0 um alone left r0 at 40 fC, and a 1.2 um MOS capacitor on r0 at 49 fC. The cell grew from 88.80 um to 93.60 um, its worst delay at tt (`doc/compare.md`) from 1.94 ns to 1.99 ns, and its mean leakage at tt from 16.1 pW to 18.1 pW. The wider gates of the R rotator raised the pin capacitance of A4 at tt by 43%, and that of A1, which feeds the rotators through their pass devices, by 14%, both taken over the kept side states. The R rotator is placed in four stages (r0, then the A4 inverter with r1, then r2, then r3), because z3 gave no answer within its resource limit on the stages of two lines with the wider devices.

### 1-hot groups and sensitive pairs

The three groups are named in `[onehot]` of `cells/BPC51_X1.toml`. Every pair of lines of one group is a sensitive pair, because a strike that raises a cold line and drops the hot one leaves a legal code of another value, which no later stage can see. The complementary nodes s1 and s1b, and q and qb, are listed too, because each pair drives one mux from both sides.

| group | lines | pairs |
|---|---|---|
| h | h0, h1, h2 (A1+A2) | 3 |
| k | k0 to k3 (A1+A2+A3) | 6 |
| R | r0 to r3 ((A1+A2+A3+A4) mod 4) | 6 |
| complements | s1, s1b and q, qb | 2 |

### Layout

The cell is placed in fourteen stages, left to right, and routed one z3 instance a stage. Each stage is a CP-SAT model of its own with the HR.2 pairs of its nets. Where a pair has drains in two neighbouring stages, spacer columns at the stage edge keep them HR.2 apart (seven in this cell).

| stage | devices | contents | placement | routing |
|---|---|---|---|---|
| 1 | 14 | A1 and A2 inverters, group h | 12 columns, OPTIMAL in 0.03 s | SAT in 2.5 s |
| 2 | 9 | A3 inverter, k0, k1 | 9 columns, OPTIMAL in 0.01 s | SAT in 2.7 s |
| 3 | 7 | k2, k3 | 7 columns, OPTIMAL in 0.01 s | SAT in 2.0 s |
| 4 | 4 (8 with m = 2) | r0 | 6 columns, OPTIMAL in 0.01 s | SAT in 2.4 s |
| 5 | 6 | A4 inverter, r1 | 6 columns, OPTIMAL in 0.00 s | SAT in 3.7 s |
| 6 | 4 | r2 | 4 columns, OPTIMAL in 0.00 s | SAT in 1.0 s |
| 7 | 4 | r3 | 4 columns, OPTIMAL in 0.00 s | SAT in 0.7 s |
| 8 | 6 | s0 and Xo | 4 columns, OPTIMAL in 0.00 s | SAT in 0.9 s |
| 9 | 6 | s1' | 4 columns, OPTIMAL in 0.00 s | SAT in 0.7 s |
| 10 | 10 | Q generator | 7 columns, OPTIMAL in 0.01 s | SAT in 1.7 s |
| 11 | 8 | A5 inverter, Adding-A5 | 6 columns, OPTIMAL in 0.01 s | SAT in 2.1 s |
| 12 | 8 | Xi inverter, Yo | 7 columns, OPTIMAL in 0.01 s | SAT in 1.8 s |
| 13 | 8 | Yi inverter, S | 7 columns, OPTIMAL in 0.01 s | SAT in 1.1 s |
| 14 | 8 | Zi inverter, C | 5 columns, OPTIMAL in 0.01 s | SAT in 0.8 s |

Every placement solve before the accepted one ended proven INFEASIBLE, and every routing instance used 3.6 to 32 million resource units against a limit of 400 million a check. Stages 4 and 12 each needed one spacer column before they routed. The cell is 93.60 um wide (864.9 um2) with 220 Metal2 jumpers and no poly bridge, in 54 s of generator wall time (`make dc` in the work tree of the critical-charge issue).

The first orders that were tried failed. With the group k in one stage of 16 devices, z3 reached its resource limit when the stage was routed again with free entry tracks. With R in one stage of 18 devices, the placement ended UNKNOWN at 18 columns after proving 17 infeasible. Each group was therefore split in two stages, and R, with the wider devices of the critical-charge change, in four.

### Checks on the extracted netlist

Since the CI-cost issue, every check below except the symmetry test judges the DC tables of `make dc` (`doc/characterisation.md`), in which each state is solved once a corner.

- 1-hot (`make onehot`, `tests/test_onehot.py`): in each of the 256 input states at tt and ss, each group has exactly one line above 90% of VDD and the others below 10%. In the run of the BPC51_X1 issue every line had its full level. The worst line was r3 at ss with A1 to A4 high and the other inputs low, at 0.0000 V (level 0.0000 of VDD, margin 0.30 V). The worst lines of h and k were h1 and k2, at the same level.
- FS.1 (`make fullswing`, `tests/test_fullswing.py`): every node that drives a gate settles within 10% of a rail in all 256 states at tt and ss. The worst node in the same run was r3 in the same state, at 0.0000 V.
- Logic: the 1-hot run also compares Xo, Yo, S and C with the functions of `[logic]` in every state. No output was more than 10% of VDD from its level.
- Symmetry: `tests/test_symmetry.py` moves every device terminal on A1 to A2 and back in a copy of the schematic, rebuilds and extracts the copy, solves its states at tt and ss, and finds every output the same as in the DC tables of the original in all 256 states at tt and ss. The run of the BPC51_X1 issue found no output changed in any of the 512 state and corner pairs.
- Leakage at tt (`make leakage`): the mean over the 256 states is 18.1 pW. The best state is A1 = A5 = Yi = 1 with the other inputs low (14.2 pW) and the worst is A2 = A3 = A4 = A5 = Yi = 1 with the other inputs low (21.8 pW). As a hand estimate, HV_INV_X1 leaks 0.39 pW through its off NMOS (w = 1.0 um) and 0.88 pW through its off PMOS (w = 2.0 um), so about 26 off NMOS of 0.6 um and 25 off PMOS of 1.2 um would leak about 6 + 13 = 19 pW.

### Characterisation

BPC51_X1 is characterised at tt, ss and ff. Its 23 arcs are timing groups with no `when`, `non_unate` for Xo, Yo, S and Yi to C, and `positive_unate` for A1 to A5 and Zi to C. The search timed 960 side states (128 a pin, 64 for Zi) at the twelve places in 129.8 core-minutes, and kept 49. Its grids, chosen at tt, ss and ff together, hold 4 x 5 to 7 x 5 points (`doc/sides.md`), and the worst interpolation error is 0.96 of the allowance (6.25 ps, 4.8%, in a rise transition of A5 to C at ss). `make lib` simulates 578, 559 and 623 side-state segments at tt, ss and ff for the tables and 35, 36 and 37 more for the pin capacitance, 28.7 core-minutes in the work tree of the pin-capacitance issue. The worst delay at tt with 0.1 ns inputs and 10 fF on each output is 1.99 ns, from A2 to S (`doc/compare.md`).

Hazards were seen at tt on C, S and Yo when A1, A3 or A4 changes in some side states (40 side states and edges in all, listed by arc in `doc/sides.md`). Each glitch crosses VDD/2 and returns, or crosses more than once before the output settles, and each output settles at its function's level within the window.

A1 has a pin capacitance of 77.6 fF at tt, 4.8 times A2's 16.2 fF, because A1 also drives the source of the h2 transmission gate and charges the 1-hot lines through it (SR-1 in `doc/design_review.rst`).

## HV_AND2_X1, HV_BUF_X2 and the tie cells

These cells serve the multiplier block `bpm6x6`: HV_AND2_X1 forms its 36 partial products, HV_BUF_X2 drives the fan-out of each operand bit to six AND gates, and the tie cells drive the constant inputs of the counters (`doc/bpm6x6.md`).

HV_AND2_X1 is a NAND2 and an inverter. The series NMOS of the NAND2 are 1.2 um wide, so that its falling edge is close to that of HV_INV_X1, and the inverter is sized as HV_INV_X1. HV_BUF_X2 is the library's first X2 drive. Its first inverter is HV_INV_X1's pair and its second is that pair with m = 2, which the generator draws as two parallel devices of each kind.

A tie output is driven through a channel, never straight from a rail, and no gate is tied to a rail. In HV_TIEHI the PMOS MPHI pulls HI to VDD with its gate on node lo. The NMOS MNHOLD, gated by HI, holds lo at VSS, and the diode-connected NMOS MNDIODE keeps lo within a threshold of VSS from power-up, so that MPHI conducts before HI has risen. HV_TIELO is the dual, with MNLO on LO, MPHOLD gated by LO and the diode-connected PMOS MPDIODE on node hi. At DC every device has zero drain-to-source voltage, and the supply current that ngspice solves for either tie is noise of either sign near 1e-17 A. A supply current under 1e-15 A is taken as no leakage in the DC tables, the Liberty, the datasheets and `doc/compare.md`, so both ties leak 0 pW, as do HV_TAP and HV_FILL. A current past that floor that flows back into VDD fails. The ties have no input, so they have no timing arc, no side-state record in `sides/` and no `specify` block, and their Liberty gives the area, the function and the leakage.

| cell | transistors | area (um2) | worst delay at tt (ps) | leakage at tt, least and greatest (pW) | leakage at ss (pW) | least held charge (fC) |
|---|---|---|---|---|---|---|
| HV_AND2_X1 | 6 | 39.9 | 249, B to X falling | 0.965, 1.57 | 127, 177 | 62, node nb |
| HV_BUF_X2 | 6 | 35.5 | 183, A to X falling | 1.65, 2.15 | 170, 261 | 93, node ab |
| HV_TIEHI | 3 | 31.0 | none | 0 | 0 | 94, HI |
| HV_TIELO | 3 | 26.6 | none | 0 | 0 | 106.92, LO |

The delays are the worst arc at an input transition of 0.1 ns and a load of four HV_INV_X1 inputs, and the leakage the least and greatest over the input states, both from the datasheets (`doc/datasheet/`) of the views of `make update-views` in the work tree of the small-cells issue. The held charges come from `make qcrit-screen`. The tie outputs settle within 1% of VDD of their rail at tt, ss and ff (`tests/test_fullswing.py`, against the logic check's bar of 10% of VDD).

HV_AND2_X1 and HV_TIEHI are drawn at the 0.96 um contact pitch (`pitch = 960` in their `[placement]`). At 0.83 um the generator drew a GatPoly to Activ space of 40 nm (Gat.d, least 70 nm) where a gate pad meets the step between Activ of two widths, and the checker refused both layouts. The two cases stand in `tests/test_build.py` as a listed miss.
