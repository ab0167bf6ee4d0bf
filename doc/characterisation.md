# Characterisation

Every cell is simulated on `build/extracted/NAME.spice`, the netlist with capacitances that `signoff extract signoff/jigsaw.toml NAME` writes from the GDS. The schematic is never characterised. `make lib` runs the extraction and then `python -m jigsaw.characterise`, which writes one Liberty file a corner to `build/lib/` and one Verilog model a cell to `build/verilog/`. `make update-views` copies them to `lib/` and `verilog/`, where signoff's rebuilt check compares them with the next build.

| corner | models | VDD | temperature | Liberty |
|---|---|---|---|---|
| tt | `cornerMOShv.lib` `mos_tt` | 3.3 V | 25 C | `jigsaw_hv_tt_3p30V_25C.lib` |
| ss | `cornerMOShv.lib` `mos_ss` | 3.0 V | 125 C | `jigsaw_hv_ss_3p00V_125C.lib` |
| ff | `cornerMOShv.lib` `mos_ff` | 3.6 V | -40 C | `jigsaw_hv_ff_3p60V_m40C.lib` |

The corners are read from the locked `signoff/jigsaw.limits.toml`. The Liberty units are ns, pF, V, uA, kohm and pW, so energy is in pJ. Delays are taken at 50% of VDD and transitions from 20% to 80%, with a straight-ramp driver whose full length is the table's transition divided by 0.6.

## Timing sweeps

One ngspice session times one input pin of one cell at one corner, on a single copy of the cell with every output loaded by the same capacitor. Its transient steps through a sequence of segments. A segment sets the other inputs to a side state (on a 0.1 ns ramp, followed by a settling window, only when the state changes), then raises and lowers the pin on a straight ramp of the segment's slew. Each pin edge therefore times every output that the function says must move, and both edges of each output come from the same segment. The session runs one transient for each load, changing the capacitors and the PWL sources with `alter`, and writes the pin, the outputs, the supply current and the pin current of each transient with `wrdata`. Python reads those waves (`jigsaw/sweep.py`).

- A delay runs from the pin's 50% point to the output's last crossing of 50% in the edge's window. A transition runs from the last 20% crossing to the last 80% crossing of the output, or the reverse.
- Every output must be within 1% of the rail that the function gives when the window ends (12 ns after each ramp), and an output that must move has to end on a crossing in its own direction. Otherwise the build stops and names the cell, corner, pin, edge, side state, slew and load.
- An output that the function holds but that crosses VDD/2 and returns, or a moving output that crosses more than once, is a hazard. Hazards are listed by the search and counted in `doc/sides.md`, and they do not stop the build. CMP42_X1 has one kind: CA glitches when X4 changes with X1 to X3 low and CI low, because the mux select and the data change together.
- The internal energy of an edge is VDD times the charge drawn from VDD over the edge's window, less the leakage of the state after the edge and less C·VDD² of each output that rises. It is split evenly among the outputs that switch, so that the arcs of one edge add up to the energy of that edge.
- Pin capacitance is the charge drawn from the pin's source over the edge's window, divided by VDD, at the middle entry of the pin's grid, the largest over every legal side state of the pin. A pin can draw much more in a state that no timing arc keeps, where it charges internal nodes through transmission gates or meets a channel with both terminals low, so `make sides` measures every legal side state there at tt, ss and ff and records, for each pin, the states that draw the most on either edge at any corner. `make lib` simulates those states at that entry beside the kept ones, after the table segments of the same transient, and uses their charges but not their timings. `tests/test_pin_capacitance.py` measures CMP42_X1's X3 and CI in two such states and fails where the tt Liberty lies more than 5% under them.

Time steps are left to ngspice's truncation-error control at reltol 1e-4 with `trtol=1` and a step ceiling of 0.5 ns, because PWL corners are breakpoints. On eight side states of CMP42_X1 (pin X1, slews of 0.02 and 2.5 ns, loads of 1 fF and 0.25 pF), this kept every delay within 1% and every transition within 2 ps of reltol 1e-5 with a 10 ps ceiling, at a sixth of the run time. reltol 1e-3 was tried on every cell as the plan allows, and `make sides` records the comparison: it was 53% off on a transition of CMP42_X1 and 64% on one of BPC51_X1, so every cell uses 1e-4.

### Option study

`make options` (`python -m jigsaw.options`) runs a fixed set of arcs with the present options and then with each trial, one option changed at a time, and compares every delay and transition of the two runs edge by edge. The set is every kept side state of every pin of BPC51_X1 and CMP42_X1 at the first and last slew and load of the pin's grid, at tt and ss (2544 timed edges). A trial is kept only where no delay moves by more than 0.5% or 0.5 ps and no transition by more than 1%. The study runs outside CI. The table below comes from two runs in the work tree of the CI-cost issue on an 8-core AMD EPYC at 2445 MHz that was shared with other runs at the time, so the CPU figures are only good for comparing the trials with each other.

| trial | CPU against present | worst delay move | worst transition move | edges past the allowance (delay, transition) | kept |
|---|---|---|---|---|---|
| present: reltol 1e-4, `trtol=1`, trap, largest step 0.5 ns, fixed 12 ns windows | 1.00 (7.01 core-min) | - | - | - | - |
| largest step 1 ns | 0.94 | -2.86 ps (0.31%), CMP42_X1 ss X1 to CO rise at 2.5 ns, 1 fF | +3.51 ps (2.1%), BPC51_X1 ss A2 to S fall at 0.02 ns, 1 fF | 0, 126 | no |
| largest step 2 ns | 0.88 | +1.36 ps (0.23%), CMP42_X1 tt X1 to CO fall at 2.5 ns, 1 fF | +1.89 ps (2.3%), CMP42_X1 tt CI to S fall at 2.5 ns, 1 fF | 0, 113 | no |
| `trtol=7` (the ngspice default) | 0.63 | +28 ps (6.3%), CMP42_X1 tt X1 to CO rise at 2.5 ns, 1 fF | +78.4 ps (63%), CMP42_X1 ss X3 to CO rise at 2.5 ns, 1 fF | 318, 1452 | no |
| gear integration | 1.28 | -1.07 ps (1.2%), BPC51_X1 tt Yi to S rise at 2.5 ns, 1 fF | -3.28 ps (2.0%), BPC51_X1 ss A2 to S fall at 2.5 ns, 1 fF | 2, 153 | no |
| windows sized to the load (half of 12 ns at no load, all of it at 0.25 pF) | 0.98 | -1.67 ps (0.26%), BPC51_X1 ss A5 to Yo fall at 0.02 ns, 1 fF | +3.88 ps (2.3%), BPC51_X1 ss A2 to S fall at 0.02 ns, 1 fF | 0, 116 | no |
| reltol 1e-3 | 0.51 | +58.2 ps (13%), CMP42_X1 tt X1 to CO rise at 2.5 ns, 1 fF | +98.5 ps (120%), BPC51_X1 tt Xi to Yo rise at 2.5 ns, 1 fF | 566, 1636 | no |
| reltol 1e-5, as a finer reference | 1.90 (second run, 6.79 core-min present) | +4.73 ps (0.85%), CMP42_X1 tt X1 to CO rise at 2.5 ns, 1 fF | -4.15 ps (3.9%), CMP42_X1 ss X3 to S fall at 0.02 ns, 1 fF | 6, 1114 | no |

No trial was kept, so `make lib` runs with the present options. Every trial that changes the time steps moves some transitions at 1 fF by about 2%, and only those (no delay moved past its allowance with a larger step ceiling or sized windows). At that load an output edge of about 100 ps holds six or seven time points, so a 20% or 80% crossing interpolated between them shifts by a few picoseconds whenever the points fall elsewhere. The reltol 1e-5 run shows that the present decks are themselves that far from a finer simulation: 1114 of the 2544 transitions differ from it by more than 1%, by up to 3.9%. The 1% bar therefore lies below the present decks' own accuracy at light load, and a cheaper option can only pass it with a finer transition measurement on both sides of the comparison. The sized windows gained 2% because the quiet time after each edge is stepped at the 0.5 ns ceiling, and the larger ceilings gain 6% and 12% for the same reason.

`tests/test_old_options.py` simulates one load deck of BPC51_X1 at tt again with the options as they were before the study and compares its entries with the Liberty within the same limits, and `tests/test_options.py` holds the comparison's own cases.

The sweep was compared with a separate deck that holds one side state of BPC51_X1 (A2, A5 and Yi high), lets A1 rise and fall from the DC state, and times every output with `meas` at 0.5 ns and 20 fF (`test_counter_delay_from_the_sweep_matches_a_single_edge_deck` in `tests/test_crosscheck.py`). All eight delays agreed within 0.06%.

## Side states and the search

For each arc, the side states are the levels of the other inputs under which the output follows the related pin. Each output of a pin gets one timing group for the pin, with no `when`. Its sense is `positive_unate` or `negative_unate` where every side state gives the same one, and `non_unate` otherwise (the XOR outputs of the counters and the arcs from a mux select). Each table entry holds the slowest side state at that entry, and each transition is that of the same state. A cell's `legal` function, where it has one, removes illegal input states from the arcs and from the leakage mean.

The order of side states can change across the grid and across process corners. `make sides` (`python -m jigsaw.search`) therefore times every sensitising side state of every pin at the four corners of the grid (0.02 and 2.5 ns, 1 fF and 0.25 pF) at tt, ss and ff. It keeps, for each pin, the fewest states that bring every arc and edge within 1% of its slowest state at all twelve places, taking the state that was swept first among equals, so that near-equal delays do not inflate the set. The search is run outside CI whenever an extracted netlist changes, and its result is committed as `sides/NAME.toml` with the sha256 of the netlist. Its run folder `build/sides/` keeps the measurements of each step, and `python -m jigsaw.search NAME --reuse-search` takes them again where they were made from the same netlist and settings, adding their CPU time as first spent. `make lib` refuses a record that is missing, garbled or made from another netlist, and names the cell.

The grid of each pin is then chosen at tt, ss and ff on its kept states (below). Each grid point of each pin at each process corner also gets the fewest kept states that bring every arc and edge of the pin within 1% of its slowest kept state there, and only those are simulated in CI. `make lib` thus simulates a few states at each entry of each pin, and every entry is the largest over them. Last, every legal side state of each pin is measured at the middle entry of its grid for the pin capacitance (above). `make grids` and `make pin-capacitance` (`--capacitance-only`) repeat that step, the second on the committed record alone. `doc/sides.md`, which `make sides` writes from the records, lists for each cell the states searched, the states kept for each arc with the places where each is within 1% of the slowest, the grid of each pin and the core-minutes of each step.

## Grid

The grid of input slews (0.02 to 2.5 ns) and loads (1 fF to 0.25 pF) of each pin starts at four geometric points an axis. At every iteration the midpoints of each interval, and the centre of each grid cell, are simulated too. The error of linear interpolation there is compared with an allowance of 5% of the value or 2 ps, whichever is larger. Each interval whose midpoint is past the allowance is split. A cell centre splits both of its intervals only when neither axis alone is past the allowance. The search stops with an error beyond 12 points on an axis.

Delays are judged on their largest over the kept states, as the tables hold them. Transitions are judged on each kept state's own surface, wherever that state is the slowest at one of the probe's grid points. The slowest state can change between two grid points, and the transition taken from it then jumps, which no grid would smooth. A transition of a state that is never the slowest is not judged.

The grid of a pin is chosen at tt, ss and ff together: at every iteration each point is simulated at the three corners, an interval is split where its error is past the allowance at any of them, and the search stops only when all three are within it. The same grid then serves every corner. `sides/NAME.toml` records for each pin the worst error at each corner as a share of the allowance, and `make lib` refuses a record that lacks a corner. `make grids` (`python -m jigsaw.search --regrid`) chooses the grids again on the committed side states, where only the simulator settings or the grid rules have changed and the netlist has not.

## Leakage and Verilog

- `leakage_power` of every legal input state is VDD times the current that the cell draws from VDD in that state's row of the DC table (below), and `cell_leakage_power` is their mean. CMP42_X1 (X1 to X4) and BPC51_X1 (A1) also draw current from the drivers of these inputs through channels, which these figures leave out. The characteriser refuses a table in which an output lies further than 10% of VDD from the level that the cell's function gives.
- The Verilog `specify` delays are the tt `cell_rise` and `cell_fall` entries at the middle index of each axis of the arc's own grid (`index_1[n/2]`, `index_2[m/2]`), named in a comment above each path.

HV_TIEHI and HV_TIELO have one output and no input. Their Liberty holds the area, the output's constant function and the leakage from the single row of their DC tables, and their Verilog has no `specify` block. HV_TAP and HV_FILL have no signal pin. Their Liberty holds the area, `dont_touch`, `dont_use`, the rail pins and the leakage from the single row of their DC tables. signoff's logic and arcs checks run `benches/rails.sp` on them instead, which prints the DC current from VDD to VSS, bounded by two rows of `[[spec]]` at 1 pA. The extracted netlists of both cells hold only a capacitor between the rails, so the current is zero.

## Results

The rows of HV_AND2_X1 and HV_BUF_X2 come from `python -m jigsaw.search` on the two cells and from `make update-views` in the work tree of the small-cells issue, in which `make lib` took 25.4 core-minutes for the nine cells (264 s of wall time, with other work on the machine). The tie cells have no input, so the search has nothing to search on them, and their Liberty comes from their DC tables alone. The other rows come from `make grids` in the work tree of the CI-cost issue, and from `make sides` on BPC51_X1 and `make lib` in the work tree of the critical-charge issue, whose change of BPC51_X1 needed a new search, on an 8-core AMD EPYC at 2445 MHz. `make lib` ran alone:

| cell | side states searched | kept | grids | grid search at three corners, core-min | `make lib`, core-min (tt, ss, ff) |
|---|---|---|---|---|---|
| HV_INV_X1 | 1 | 1 | 10 x 11 | 0.3 | 0.01, 0.01, 0.02 |
| CMP42_X1 | 80 | 22 | 4 x 4 to 7 x 4 | 25.6 | 1.69, 1.54, 1.76 |
| BPC51_X1 | 960 | 49 | 4 x 5 to 7 x 5 | 117.2 | 7.39, 6.09, 7.18 |
| HV_AND2_X1 | 2 | 2 | 8 x 6 and 9 x 7 | 0.7 | 0.06, 0.04, 0.06 |
| HV_BUF_X2 | 1 | 1 | 8 x 5 | 0.2 | 0.02, 0.02, 0.02 |

`make lib` took 25.0 core-minutes of ngspice CPU for the five cells at three corners (225 s of wall time), against a budget of 30 on the slowest machine. BPC51_X1 simulates 578, 559 and 623 side-state segments at tt, ss and ff. Its search timed the twelve places in 129.8 core-minutes and chose the grids in 117.2 more (2778 s of wall time for `make sides` on the one cell).

| figure | tt | ss | ff |
|---|---|---|---|
| HV_INV_X1 input capacitance | 6.68 fF | 6.45 fF | 6.95 fF |
| HV_INV_X1 leakage, A low | 0.393 pW | 26.2 pW | 0.0345 pW |
| HV_INV_X1 leakage, A high | 0.880 pW | 118 pW | 3.93 pW |
| CMP42_X1 `cell_leakage_power` | 7.57 pW | 1004 pW | 30.8 pW |
| BPC51_X1 `cell_leakage_power` | 18.1 pW | 2522 pW | 80.2 pW |

The worst interpolation errors between grid points are within the allowance at every corner for every pin, at most 0.89 of it for HV_INV_X1 (ff), 0.90 for CMP42_X1 (X3 at ff) and 0.96 for BPC51_X1 (A5 at ss). `doc/sides.md` gives the worst error of each pin at each corner and names the arc and entry of each cell's worst.

## DC states

`make dc` (`python -m jigsaw.dc`) solves every legal input state of every cell once at tt, ss and ff. Each cell and corner is one ngspice session that reads the netlist once, holds one copy of the cell with a DC source on each input, and steps through the states in binary order, changing the sources with `alter` and solving each state with `op`. The session writes `build/dc/NAME.CORNER.tsv`, a row a state with the current drawn from VDD and the voltage of every net of the extracted netlist, to ten significant digits. The header names the corner with its process, VDD and temperature, and the sha256 of the netlist. Each session has its run folder under `build/dc/run/CELL/CORNER/` and is written to `build/dc/jobs.txt` as the plain command that runs it.

The FS.1 judge, the 1-hot judge, the characteriser's output check and `leakage_power`, and `make leakage` read these tables. A reader refuses a table that is missing, made from another netlist or at another corner, garbled, short of a legal state or holding an illegal one, or without a column that it needs, and names the table and the line. Before the sessions start, the old tables of the run are deleted, so a failed run leaves none behind.

A state whose operating point needs ngspice's transient fallback, or that fails outright, stops the run. The deck echoes each state to the log before its `op`, so the error names the cell, corner and state (for example `STUCK/tt/dc: Note: Transient op started in state A=1`). Each `op` must also make a plot of its own, which is checked in the printed results, so that a failed step can never pass on the values of the state before it.

In the clean-clone CI run of the CI-cost issue on 8 cores, the `dc-states` stage solved the 876 states of the five cells at three corners in 2.15 core-minutes (129 s of CPU time, 47.5 s of wall time). A separate `python -m jigsaw.dc BPC51_X1` in the work tree took 1.80 core-minutes for the counter's 768 states, 0.14 s a state. One state of BPC51_X1 at tt (A2 to A5 and Yi high) was solved again in a separate `.op` deck (`tests/test_dc.py`): every net agreed within 1 mV and the supply current within 1%.

## Runner

Every simulation is a plain ngspice command with its own run folder under `build/char/CELL/CORNER/`, and every command is written to `build/char/jobs.txt` (`build/sides/` and its `jobs.txt` for `make sides`). `make lib` runs the sweeps of all pins and corners of a cell on one pool. A pool sized by `nproc` runs them, one thread each (`set num_threads=1` is added to the kit's `.spiceinit`, because ngspice 45 starts two threads otherwise). A non-zero exit, an error line in the log, a failed measure, a missing or unparsed result line or a NaN stops the build with the cell, corner and deck named.
