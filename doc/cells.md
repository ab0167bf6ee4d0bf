# Cells

All cells use `sg13_hv_nmos` at l = 0.45 um and `sg13_hv_pmos` at l = 0.40 um, the kit's least lengths for 3.3 V devices, inside the rings of the template.

## Drawn

| cell | function | devices | width (um) |
|---|---|---|---|
| HV_INV_X1 | Y = !A | NMOS w = 1.0, PMOS w = 2.0 | 1.92 |
| HV_TAP | ties VSS to the substrate and VDD to the NWell | none | 0.96 |
| HV_FILL | fills a one-site gap and closes the rings | none | 0.48 |
| CMP42_X1 | 4-2 compressor: S, CA, CO | 48, NMOS w = 0.6 (1.0 in the output inverters), PMOS w = 1.2 (2.0) | 38.88 |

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

The FS.1 test runs on the netlist that `signoff extract` writes (`make fullswing`, and `tests/test_fullswing.py` in CI). Every node that drives a gate settles within 10% of a rail in all 32 input states at tt and ss. The worst node in the run of the CMP42_X1 issue was sb at ss, with X3 = X4 = CI = 1 and X1 = X2 = 0, at 0.0000 V (within 0.1 mV of VSS).

### Characterisation

CMP42_X1 has no Liberty or Verilog view yet. A probe of the characteriser on the schematic netlist held up to 567 copies of the cell in one deck (81 chosen arcs by 7 loads) and ran more than 30 min a transient, so one pass of the grid search at tt would take about 300 core-minutes against the library's budget of 100. The Makefile leaves the cell out of `make lib`, and `signoff/pending` holds its logic, liberty and arcs rows.
