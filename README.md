# jigsaw-counter-lib

Radiation-hardened 3.3 V arithmetic cells for IHP SG13G2, drawn on the kit's thick-oxide devices (`sg13_hv_nmos`, `sg13_hv_pmos`) for an always-on detector front end that must idle at minimal leakage. Every cell carries its own closed ptap ring around the NMOS and ntap ring around the PMOS.

Each cell starts as a CDL schematic in `cells/`, written directly. Our generator (`jigsaw/`) places the transistors with CP-SAT stage by stage, routes each stage with z3 on Metal1 trunks and risers, poly bridges and Metal2 jumpers, checks the result with a separate checker, and writes the GDS with `klayout.db` and the LEF from the same shapes. `signoff extract` then writes each cell's netlist with parasitics, and our characteriser runs ngspice on that netlist at tt, ss and ff to write the Liberty and Verilog views. The template is described in `doc/template.md`, the router in `doc/routing.md`, the cells in `doc/cells.md`, the characterisation in `doc/characterisation.md`, the comparison with the kit's inverter and with the counters built from kit cells in `doc/compare.md`, the 6x6 multiplier's mapping onto the counters in `doc/bpm6x6.md`, the first routed block and the OpenROAD platform in `doc/block.md`, and the design review of the plan in `doc/design_review.rst`.

## Set-up

On a fresh machine with the kit under `$PDK_ROOT` and OpenROAD-flow-scripts under `$FLOW_HOME` (its ihp-sg13g2 platform gives the RC and extraction rules and the GDS layer map), with ngspice, Magic, Netgen, KLayout, Yosys, OpenROAD, OpenSTA and Icarus Verilog on the path (`scripts/packages` installs Icarus Verilog where it is missing and checks the rest):

```
make          # local venv with what the project imports, then every view
make test     # the mapping proof, unit tests, the rebuild and signoff run
make compare  # HV_INV_X1, HV_AND2_X1, HV_BUF_X2 and the tie cells against their kit cells, and the counters against kit cells, written to doc/compare.md
make mapping  # the 6x6 multiplier's mapping onto the cells, proven over all 4096 operand pairs from the cells' [logic]
make dc         # every legal input state of every cell solved once at tt, ss and ff, into build/dc
make sides      # the side-state search and the grid of each pin, outside CI, into sides/ and doc/sides.md
make grids      # the grids of the committed side states chosen again at tt, ss and ff, outside CI
make pin-capacitance  # the side states that draw the most charge on each pin searched again at tt, ss and ff, outside CI
make options    # the transient options against the present ones on a fixed set of arcs, outside CI
make fullswing  # FS.1 on every extracted cell with logic, judged on the DC tables at tt and ss
make onehot     # the 1-hot groups and outputs of every cell with [onehot], from the DC tables at tt and ss
make leakage    # leakage of every state at tt of every cell with logic, best and worst first, from the DC tables
make qcrit-screen  # critical charge of every node at tt: classes, screen, bisection and brackets, into qcrit/ (outside CI)
make datasheets # doc/datasheet/NAME.md and NAME.png of every cell, from the committed views, the DC tables, the HR.2 reports and qcrit/
make block      # central_block placed, routed and timed, its bench before and after routing, checked against block/report.md
make flow DESIGN_CONFIG=path/config.mk   # another design through the same flow on platform/jigsaw_hv
```

`.ci/run` runs `make test` and prints the open items, the generator and characterisation logs, and the wall and CPU time of each stage beside its budget from the plan, with the total in core-minutes. The budgets are set for the slowest machine that CI has run on, so the table opens with the processor, its clock and `nproc`, and times are compared only between runs on the same kind of processor. The unit tests run in parallel workers, one a core.

## Sign-off

The project needs the machine's `signoff` command, which judges the whole library as `signoff run signoff/jigsaw.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, the one list of open items, which also holds a `plan:` row for every part of the plan not built yet. No release is cut while that list holds a row.

`signoff/jigsaw.limits.toml` is the locked specification (kind, kit and corners), copied unchanged from the shared lock.

## Cells

| cell | function | size (um) | status |
|---|---|---|---|
| HV_INV_X1 | Y = !A | 1.92 x 9.24 | drawn and characterised; DRC, LVS, LEF, abutment, logic, Liberty and arcs pass |
| HV_TAP | substrate and well tie, LEF CLASS CORE WELLTAP | 0.96 x 9.24 | drawn; Liberty with area and leakage, rail bench |
| HV_FILL | one-site filler, LEF CLASS CORE SPACER | 0.48 x 9.24 | drawn; Liberty with area and leakage, rail bench |
| CMP42_X1 | 4-2 compressor: S, CA, CO | 38.88 x 9.24 | drawn and characterised; DRC, LVS, LEF, abutment, FS.1, logic, Liberty and arcs pass |
| BPC51_X1 | 5_1 borrow parallel counter: Xo, Yo, S, C | 93.60 x 9.24 | drawn and characterised; DRC, LVS, LEF, abutment, FS.1, the 1-hot test, logic, Liberty and arcs pass |
| HV_AND2_X1 | X = A & B | 4.32 x 9.24 | drawn and characterised; DRC, LVS, LEF, abutment, FS.1, logic, Liberty and arcs pass |
| HV_BUF_X2 | X = A | 3.84 x 9.24 | drawn and characterised; DRC, LVS, LEF, abutment, FS.1, logic, Liberty and arcs pass |
| HV_TIEHI | HI = 1 | 3.36 x 9.24 | drawn; Liberty with area, function and leakage; DRC, LVS, LEF, abutment, FS.1 and logic pass |
| HV_TIELO | LO = 0 | 2.88 x 9.24 | drawn; Liberty with area, function and leakage; DRC, LVS, LEF, abutment, FS.1 and logic pass |

All nine are placed and routed in `central_block`, whose DRC and LVS pass in signoff's routed check (`doc/block.md`). The other cells of the plan are listed in `signoff/pending`.

## Layout

| path | what | made by |
|---|---|---|
| `cells/NAME.cdl`, `cells/NAME.toml` | schematic, hints | written directly |
| `rules/` | hardening rules and where the kit keeps its DRC values | written directly |
| `jigsaw/` | generator and checker | |
| `lef/` | committed LEF views | `make update-views` |
| `lib/` | committed Liberty, one file a corner | `make update-views` |
| `verilog/` | committed Verilog models | `make update-views` |
| `sides/` | kept side states, grid, simulated states and the states of the pin capacitance of each pin, with the netlist's sha256 | `make sides` |
| `benches/` | the rail bench of the cells with no logic | written directly |
| `block/` | central_block netlist, constraints, testbench, and its report and timing report | netlist and bench written directly, reports by `make update-block` |
| `platform/jigsaw_hv/` | the OpenROAD platform of the library | written directly |
| `flow/` | Yosys, OpenROAD and OpenSTA scripts of the block flow | written directly |
| `build/` | GDS, rebuilt views, extracted netlists, DC tables, run folders, logs | `make` |
| `tests/` | unit tests, with our inputs in `tests/cases/` | |

After a change to a cell, the generator or the characteriser, run `make sides` where an extracted netlist changed, then `make update-views`, and commit `sides/`, `doc/sides.md`, `lef/`, `lib/` and `verilog/`. `make lib` refuses a side-state record made from another netlist, and `signoff run` compares the committed views with the rebuilt ones.
