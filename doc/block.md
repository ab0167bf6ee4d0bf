# central_block

`central_block` is the first block routed from our cells. It chains three BPC51_X1 counters as in the borrow counter paper (section 4, a full adder embedded in three contiguous counters), so that the embedded full adder of each counter adds s0 of the counter two columns up, s1 of the counter one column up and its own Q. A CMP42_X1 adds the two weight-8 results of the chain, and an HV_INV_X1 drives its CI from an active-low input. An HV_AND2_X1 forms A1 of counter_0 from two inputs, as for a partial product, and an HV_BUF_X2 drives xi_2 to Xi of counter_2 and Zi of counter_1. Two inputs are constants inside the block: an HV_TIEHI holds A5 of counter_2 high, which adds a constant 8 as the correction term of a signed array would, and an HV_TIELO holds X4 of the compressor low, which leaves it three data inputs and CI. The block therefore holds every row cell of the library (HV_TAP and HV_FILL are placed by the flow), as signoff's routed check needs.

The netlist is `block/central_block.v`. Counter `counter_c` sits in column c, so its A1 to A4 weigh 2^c and its A5 2^(c+1). Zi of a counter takes Xo of the counter two columns up, because the cell has no Zo pin (the paper's Zo equals Xi).

| port | dir | weight |
|---|---|---|
| a1_0a, a1_0b | in | 1 for a1_0a & a1_0b |
| a2_0..a4_0, a5_0 | in | 1, and 2 for a5 |
| a1_1..a4_1, a5_1 | in | 2, and 4 for a5 |
| a1_2..a4_2 | in | 4 |
| xi_2 | in | 8, also Zi of counter_1 |
| zi_2, yi_2 | in | two bits a and b of weight 16, given as zi_2 = a and yi_2 = a ^ b |
| cmp_x3 | in | 8 |
| cmp_ci_n | in | 8 when low |
| xo_0 | out | 1 |
| xo_1, yo_0 | out | 2 each for xo_1 and yo_0 ^ xo_1 |
| s_0 | out | 4 |
| cmp_s | out | 8 |
| cmp_ca, cmp_co, c_1, s_2 | out | 16 |
| c_2 | out | 32 |
| xo_2, yo_2, yo_1 | out | carries between the counters, checked against the cell functions |

The tied nets keep the names of the ports they replace: a5_2 (HV_TIEHI, weight 8) and cmp_x4 (HV_TIELO, weight 8).

The testbench (`block/tb_central_block.v`) applies all 2^20 input vectors, holds each for 10 ns (the longest path through the models' specify delays, taking the larger of rise and fall on each arc, is 3.68 ns) and checks that the weighted sum of the outputs equals the weighted sum of the inputs, with a5_2 at 1 and cmp_x4 at 0, and that no output is X or Z. Because the sums cannot tell apart two outputs of the same weight (cmp_ca and cmp_co, or c_1 and s_2), it also compares every output with the cell functions chained as in the netlist, with the same two constants. It stops at the first mismatch with a non-zero exit, and a full run ends with `central_block: PASS, all 1048576 vectors checked`. `+vectors=N` gives a shorter run, which ends with a LIMITED line instead. The vectors count up in binary, so a short run of 4096 vectors never moves a2_2 and the inputs above it. Two planted bugs in `tests/faults/` (Yi and Zi of counter_0 swapped, CA and CO of the compressor swapped) must fail the short run (`tests/test_block_bench.py`).

## Flow

`make block` runs the flow on `central_block`, then the bench on the structural netlist and on the routed netlist that OpenROAD writes (both with the specify delays of our Verilog models), writes `block/report.md` and `block/timing.rpt` again under `build/block/central_block/`, and fails if either differs from the committed copy. `make update-block` copies them back after a change. Signoff's routed check reads the block's odb and GDS and runs the kit's DRC and LVS on them. The flow's own `make lvs` of OpenROAD-flow-scripts is not used.

| step | tool | script |
|---|---|---|
| router's technology LEF | Python | `jigsaw/platform.py` |
| link the structural netlist, no remapping | Yosys | `flow/synth.tcl` |
| floorplan, taps, power, pins, placement, fill, routing, extraction | OpenROAD, one thread | `flow/place_route.tcl` |
| GDS from the DEF with each cell's own GDS | KLayout | `jigsaw/block.py stream` |
| worst path at tt, ss and ff with the extracted parasitics, leakage at tt | OpenSTA | `flow/sta.tcl` |
| bench, report | Icarus Verilog, Python | `block/tb_central_block.v`, `jigsaw/block.py report` |

Inputs are driven by HV_INV_X1 and every output is loaded with four HV_INV_X1 inputs (26.7 fF at tt), timed against a virtual clock of 10 ns (`block/central_block.sdc`). The extraction rules of the kit's platform give one set of parasitics, which serves all three corners, so the ss and ff paths differ from tt only in the cells. For `report_power`, `flow/sta.tcl` holds each tie output at its level with `set_power_activity`, because OpenSTA 3.1.0 otherwise takes a tie output as a free input at a duty of 0.5 and weighs the cells it drives as if that input switched.

## Platform

`platform/jigsaw_hv/` holds the platform in the variables of an OpenROAD-flow-scripts platform (`config.mk`), with the scripts it names. Another design places our cells with its own `config.mk` (DESIGN_NAME, VERILOG_FILES, SDC_FILE, DIE_AREA, CORE_AREA, PLACE_DENSITY) as `make flow DESIGN_CONFIG=path/config.mk`, after `make views`.

| item | setting |
|---|---|
| site and rows | `jigsaw_hv`, 0.48 x 9.24 um; the core's corner on the site grid in x and on a row boundary in y |
| tracks | Metal2 and Metal4 at x = 0.24 + 0.48 k, on every pin column; Metal3 and Metal5 on the 0.42 um Metal1 tracks |
| routing | Metal2 to Metal5, at most 20 detailed routing iterations |
| power | the Metal1 rails of the rows, joined by a ring of Metal3 and Metal2 around the core, so no strap or via stack lands on a cell |
| taps | HV_TAP at both ends of every row and none inside (`doc/template.md`, Latch-up) |
| fill | HV_FILL |
| technology LEF | the kit's, with only the vias whose upper pad alone meets its layer's AREA (DR-20) |
| RC and extraction | the kit's `setRC.tcl` and `IHP_rcx_patterns.rules` from the ihp-sg13g2 platform of OpenROAD-flow-scripts, because the metal stack is the kit's |

Each signal pin of the LEFs is its Via1 landing and 0.5 um of its own Metal1 around it, with the rest of the net in OBS (DR-18). Pin access of the whole block took 24 to 43 s of CPU in the runs of `make block` made for this block (`build/block/central_block/flow.log`), against more than 11 minutes for BPC51_X1 alone in the design review's probe, which had the whole Metal1 tree in the port (DR-18).

The full flow of OpenROAD-flow-scripts was not run on this platform. The buffer and tie cells that its synthesis and repair steps need now exist (HV_BUF_X2, HV_TIEHI and HV_TIELO), and the platform names them in TIEHI_CELL_AND_PORT, TIELO_CELL_AND_PORT and MIN_BUF_CELL_AND_PORTS, but that flow has not been tried with them. Our own flow links the structural netlist with no remapping, so it reads none of the three.

## Results

`block/report.md` holds the size, utilisation, wire, vias, routing violations after each iteration, the worst path and slack at each corner, the leakage at tt and the bench results of the last `make block`, and `block/timing.rpt` the three paths in full. The tests in `tests/test_block.py` compare the cell area with the sum of the LEF sizes, the wire length and via count with a sum over the DEF's routes, the leakage with the sum of the cells' `cell_leakage_power` and with a sum weighted by state probabilities, and each cell delay of the worst path at tt and ss with a lookup in our Liberty tables at the reported slew and load (within 0.5%).

Three of these comparisons are listed misses on the last `make block`:

- counter_0's Yi to C delay is 0.76% under the lookup at tt and 0.54% under at ss, because OpenSTA reduces the routed net to an effective load.
- The leakage from OpenSTA is 67.2 pW against 65.8 pW in the plain sum of `cell_leakage_power` (2.2%, bar 1%), because `cell_leakage_power` is the mean over the input states and OpenSTA weighs each state by its probability: the AND output puts counter_0's A1 at 0.25, and the ties hold counter_2's A5 at 1 and the compressor's X4 at 0. A second sum that weighs the `leakage_power` groups by the state probabilities, propagated through the cells' `[logic]` functions from inputs at 0.5, agrees with OpenSTA within 1e-5. CMP42_X1 (X1 to X4) and BPC51_X1 (A1) also draw current from the drivers of these inputs through channels, which these figures leave out.

Not checked here: antennas and metal density, which signoff's routed check notes as left out, and hold, which a block with no register does not have.
