# Characterisation

Every cell is simulated on `build/extracted/NAME.spice`, the netlist with capacitances that `signoff extract signoff/jigsaw.toml NAME` writes from the GDS. The schematic is never characterised. `make lib` runs the extraction and then `python -m jigsaw.characterise`, which writes one Liberty file a corner to `build/lib/` and one Verilog model a cell to `build/verilog/`. `make update-views` copies them to `lib/` and `verilog/`, where signoff's rebuilt check compares them with the next build.

| corner | models | VDD | temperature | Liberty |
|---|---|---|---|---|
| tt | `cornerMOShv.lib` `mos_tt` | 3.3 V | 25 C | `jigsaw_hv_tt_3p30V_25C.lib` |
| ss | `cornerMOShv.lib` `mos_ss` | 3.0 V | 125 C | `jigsaw_hv_ss_3p00V_125C.lib` |
| ff | `cornerMOShv.lib` `mos_ff` | 3.6 V | -40 C | `jigsaw_hv_ff_3p60V_m40C.lib` |

The corners are read from the locked `signoff/jigsaw.limits.toml`. The Liberty units are ns, pF, V, uA, kohm and pW, so energy is in pJ. Delays are taken at 50% of VDD and transitions from 20% to 80%, with a straight-ramp driver whose full length is the table's transition divided by 0.6.

## Timing decks

One deck holds a copy of the cell for each load (at most 24 copies a deck), each copy with its own VDD and input source, so that the charge and energy of every copy are measured apart. The input rises and then falls in one transient, which gives both output edges. The process loops over several input slews with `alterparam`, so one run fills rows of the table. Each copy must settle to within 1% of its rail before the next edge (12 ns after each ramp), or the build stops and names the cell, corner, deck, slew and load.

Time steps are left to ngspice's truncation-error control with `trtol=1` and a largest step of 50 ps. On one HV_INV_X1 deck at tt (23 loads, 33 ps input slew), this gave delays within 0.3 ps and transitions within 1 ps of the same deck with a fixed 1 ps step, at a 25th of the run time. That comparison deck was run once and is not committed.

## Grid

The grid of input slews (0.02 to 2.5 ns) and loads (1 fF to 0.25 pF) starts at four geometric points an axis. At every iteration the midpoints of each interval, and the centre of each grid cell, are simulated too. The error of linear interpolation there is compared with an allowance of 5% of the value or 2 ps, whichever is larger, for all four timing tables. Each interval whose midpoint is past the allowance is split. A cell centre splits both of its intervals only when neither axis alone is past the allowance. The search stops with an error beyond 12 points on an axis.

The grid is chosen at tt on the arcs of every `when` class and reused at ss and ff. The interpolation error is measured at tt only.

| cell | grid (slews x loads) | worst error between points, tt | run |
|---|---|---|---|
| HV_INV_X1 | 9 x 10 | 4.2 ps (4.4%) in the fall delay at 0.2 ns, 10.5 fF, 0.89 of the allowance | `make lib` of the 22-track views, logged in `build/characterise.log` and in a comment above each cell of the Liberty |

## Side states

For each arc, the side states are the levels of the other inputs under which the output follows the related pin. Each state is simulated at one point at tt (0.1 ns, 6.3 fF). States with the same timing sense are put in one `when` class when the slower of their two delays lies within 10% of the slowest state left, and each class is written as a timing group with `when` and `sdf_cond`. The rise tables of a class come from its state with the slowest rise delay and the fall tables from its state with the slowest fall delay. The classes and states chosen at tt are reused at ss and ff. A cell's `legal` function, where it has one, removes illegal input states from the arcs and from the leakage mean.

HV_INV_X1 has no side input. The path is tested on a 12-transistor XOR2 test netlist in `tests/test_side_states.py`, which gives a positive-unate group `when "!B"` and a negative-unate group `when "B"` for pin A, and the same for pin B.

## Other figures

- Pin capacitance is the charge drawn from the input source over a whole edge, until every node has settled, divided by VDD. It is taken at the middle grid point, and for a pin with several arcs the largest is used. `capacitance` is the mean of the rise and fall values.
- Internal energy of an edge is the energy drawn from the copy's VDD source over its window, less the leakage of the state after the edge and, on the edge where the output rises, less the load's C·VDD².
- `leakage_power` of every legal input state is VDD times the current that the cell draws from VDD in that state's row of the DC table (below), and `cell_leakage_power` is their mean. The characteriser refuses a table in which an output lies further than 10% of VDD from the level that the cell's function gives.
- The Verilog `specify` delays are the tt `cell_rise` and `cell_fall` entries at the middle index of each axis (`index_1[n/2]`, `index_2[m/2]`), named in a comment above each path.

HV_TAP and HV_FILL have no signal pin. Their Liberty holds the area, `dont_touch`, `dont_use`, the rail pins and the leakage from the single row of their DC tables. signoff's logic and arcs checks run `benches/rails.sp` on them instead, which prints the DC current from VDD to VSS, bounded by two rows of `[[spec]]` at 1 pA. The extracted netlists of both cells hold only a capacitor between the rails, so the current is zero.

## Results

From `make lib` on the views of the BPC51_X1 issue, where HV_INV_X1 was routed again in a process of its own:

| figure | tt | ss | ff |
|---|---|---|---|
| HV_INV_X1 input capacitance | 6.68 fF | 6.44 fF | 6.94 fF |
| HV_INV_X1 leakage, A low | 0.393 pW | 26.2 pW | 0.0345 pW |
| HV_INV_X1 leakage, A high | 0.880 pW | 118 pW | 3.93 pW |

The whole characterisation of the three cells at three corners took 0.67 core-minutes of ngspice time (8.8 s of wall time on 8 cores). BPC51_X1 is not characterised either, for the same reason (`doc/cells.md`). CMP42_X1 is not characterised yet: with every arc and load of the cell in one deck, a probe on its schematic netlist held 567 copies of the cell in a deck and ran more than 30 min a transient. Decks now hold at most 24 copies, and `signoff/pending` carries the cell's logic, liberty and arcs rows.

## DC states

`make dc` (`python -m jigsaw.dc`) solves every legal input state of every cell once at tt, ss and ff. Each cell and corner is one ngspice session that reads the netlist once, holds one copy of the cell with a DC source on each input, and steps through the states in binary order, changing the sources with `alter` and solving each state with `op`. The session writes `build/dc/NAME.CORNER.tsv`, a row a state with the current drawn from VDD and the voltage of every net of the extracted netlist, to ten significant digits. The header names the corner with its process, VDD and temperature, and the sha256 of the netlist. Each session has its run folder under `build/dc/run/CELL/CORNER/` and is written to `build/dc/jobs.txt` as the plain command that runs it.

The FS.1 judge, the 1-hot judge, the characteriser's output check and `leakage_power`, and `make leakage` read these tables. A reader refuses a table that is missing, made from another netlist or at another corner, garbled, short of a legal state or holding an illegal one, or without a column that it needs, and names the table and the line. Before the sessions start, the old tables of the run are deleted, so a failed run leaves none behind.

A state whose operating point needs ngspice's transient fallback, or that fails outright, stops the run. The deck echoes each state to the log before its `op`, so the error names the cell, corner and state (for example `STUCK/tt/dc: Note: Transient op started in state A=1`). Each `op` must also make a plot of its own, which is checked in the printed results, so that a failed step can never pass on the values of the state before it.

In the clean-clone CI run of the CI-cost issue on 8 cores, the `dc-states` stage solved the 876 states of the five cells at three corners in 2.15 core-minutes (129 s of CPU time, 47.5 s of wall time). A separate `python -m jigsaw.dc BPC51_X1` in the work tree took 1.80 core-minutes for the counter's 768 states, 0.14 s a state. One state of BPC51_X1 at tt (A2 to A5 and Yi high) was solved again in a separate `.op` deck (`tests/test_dc.py`): every net agreed within 1 mV and the supply current within 1%.

## Runner

Every simulation is a plain ngspice command with its own run folder under `build/char/CELL/CORNER/`, and every command is written to `build/char/jobs.txt`. A pool sized by `nproc` runs them, one thread each (`set num_threads=1` is added to the kit's `.spiceinit`, because ngspice 45 starts two threads otherwise). A non-zero exit, an error line in the log, a failed measure, a missing or unparsed result line or a NaN stops the build with the cell, corner and deck named.
