# Hardening

Every cell is drawn inside closed guard rings (HR.1), and the drains of every sensitive pair stand at least 1.5 um apart in each row (HR.2). The checker measures both on the GDS. The build writes the least drain spacing of every HR.2 pair in each row to `build/check/NAME.hr2.tsv`, and the datasheets list it. The critical charge of every node is shown by simulation, as below.

## Critical charge

The specification asks for at least 50 fC on every internal node and output of every cell with logic at tt. We strike the extracted netlist of `signoff extract`, with each output loaded by four HV_INV_X1 inputs (four copies of the extracted inverter), with a double-exponential current

I(t) = Q/(tf - tr) · (exp(-t/tf) - exp(-t/tr)), tr = 5 ps, tf = 50 ps,

written as ngspice's EXP source with both delays equal. Charge goes into a node that is low and out of a node that is high. An upset is an output that crosses VDD/2, or a 1-hot group of BPC51_X1 (h, k, R) that has other than exactly one line above VDD/2 at any time point. Every strike is its own transient of 4 ns from its own operating point: 1 ns quiet, in which every watched net must hold its rail (the 0 fC end), then the strike and 3 ns in which every watched net must return within 5% of VDD of its rail. A strike that leaves a floating stack node charged therefore never reaches the next strike of its session.

A 1 pC strike pulls a small node far past the rails (a floating stack node of BPC51_X1 goes to 15 V, a line of k to -10 V), and ngspice can stop on a time step too small. Such a strike is run again alone with the next of six step settings (1 ps print step and 50 ps ceiling first, then 1 ps ceiling, 10 ps print step, gear at 5 ps and 1 ps, gear at 0.2 ps), and a strike that stops under all six fails the run.

### Screen and bisection

`make qcrit-screen` (`python -m jigsaw.qcrit screen`) runs outside CI, whenever an extracted netlist changes.

- The legal states of each node are grouped into classes by the node's level, the on and off pattern of the devices on its drain or source, the level and device pattern of every net across a channel from it and of the nets on either side of every pass device that it gates, and whether forcing the node to the other level moves an output or breaks a 1-hot group. The last is found by a switch-level evaluation of the extracted netlist, which must agree with the DC table in every state. A forced level that keeps a pass-gate loop from settling counts as sensitised. The data levels matter at a mux select: a flipped select turns on the other leg of its mux, and whether the held level wins that contention depends on the data and on how strongly each leg is driven (BPC51_X1's yib pulled low with Yi low turns off MNSB, which holds sb at qb = 0, and turns on MPSA, which drives q = 1 into sb).
- One state represents each class. The states are chosen greedily, the state that covers most classes not yet covered first.
- Each class is struck with 50 fC. The weakest class of a node has the largest move of a watched net (its peak, as a share of VDD/2, capped at one), and among upsets the largest integral of that move.
- The bisection runs in the state of every sensitised class of the node and in its weakest state: 1024 fC first (the quiet stretch is the 0 fC end), then ten halvings to 1 fC. The node keeps the state that upsets at the least charge, then the one that holds the least. A node that holds 1024 fC in each is recorded as such.
- Each bracket is then struck again in the deck that CI runs. A strike of hundreds of fC moves the outputs by about 1.5 mV a fC, which is the size of the difference between one deck and another, so a bracket that breaks there is widened at the end that broke (1 fC, then twice as much each time). The record keeps 1 fC or 1% beyond each confirmed end, whichever is larger, and the recorded brackets must hold in a last run.

`qcrit/NAME.toml` records, for each node, its least state, its level, the number of classes screened and bisected, the charge it holds (`held_fc`) and the charge that upsets it (`upset_fc`), and the sha256 of the cell's subckt and of the load inverter's.

### Sign-off

Signoff runs `python -m jigsaw.qcrit check NAME` as a bench of each cell at tt (`qcrit_inv`, `qcrit_cmp42`, `qcrit_bpc51`, `qcrit_and2`, `qcrit_buf2`, `qcrit_tiehi` and `qcrit_tielo` in `signoff/jigsaw.toml`), on its own extracted netlists. The check strikes every node at both ends of its recorded bracket, one transient a strike, and fails when a node upsets at the lower end or holds at the upper one, when the record is missing or garbled, or when either hash differs from the netlist that signoff hands it. It prints the least held charge of the cell, which the `[[spec]]` rows judge against 50 fC. Its wall and CPU time go to `build/inside-signoff.txt`, which the stage table shows under signoff's row against the budget of 10 core-minutes.

### Second calculation

`tests/test_qcrit.py` turns off the NMOS that holds the inverter's output low (its gate on VSS, in a copy of the netlist), starts the output at 0 V, and bisects its critical charge. Nothing restores the node, so the charge must equal the integral of the node's capacitance from 0 V to VDD/2, which an AC analysis of the same copy gives at eleven bias points. The bisection gave 30 fC held and 31 fC upset against 30.76 fC (test run of this issue). A pulse of twice or half the size, or of the wrong sense, fails the 20% bar.

### Results

Records in `qcrit/`, from `python -m jigsaw.qcrit screen` on all seven cells with 8 workers in the work tree of the issue that bisects every sensitised class (AMD EPYC at 2445 MHz, 854 s of wall time and 105 core-minutes in all). A tie cell has no input, so each node is struck in its one state. A held charge with two decimals is a bracket above 100 fC, kept 1% beyond the confirmed end.

| cell | nodes | classes screened | classes bisected | least held (fC) | weakest nodes (held fC) | screen (core-min of ngspice) |
|---|---|---|---|---|---|---|
| HV_INV_X1 | 1 | 2 | 2 | 88 | Y (88) | 0.1 |
| CMP42_X1 | 16 | 204 | 178 | 60 | cob (60), cab (61), sb (61), x4b (80), CO (90) | 11.7 |
| BPC51_X1 | 38 | 579 | 558 | 57 | r2 (57), cb (58), h0 (60), r1 (60), r3 (63) | 93.1 |
| HV_AND2_X1 | 3 | 10 | 8 | 62 | nb (62), ns (70), X (89) | 0.2 |
| HV_BUF_X2 | 2 | 4 | 4 | 93 | ab (93), X (129.69) | 0.1 |
| HV_TIEHI | 2 | 2 | 2 | 94 | HI (94); lo holds 1024 | 0.0 |
| HV_TIELO | 2 | 2 | 2 | 106.92 | LO (106.92); hi holds 1024 | 0.0 |

The records still hold one state a node, so the bracket check costs what it did: in the clean clone of the same work on 8 cores the seven bracket benches took 39.7 s of wall time and 1.59 core-minutes inside signoff, against the budget of 10.

One node of BPC51_X1 (a5b) holds 1024 fC in every class bisected. The weakest nodes are the inverter inputs of the outputs and the lines of R, each held through one transmission gate or a PMOS stack. BPC51_X1 as first drawn had five nodes under 50 fC (r0 at 26 fC), and its R rotator and s0 NOR were widened for it (`doc/cells.md`, "Critical charge").

A bisection of every node of CMP42_X1 in each of its 32 states, and of BPC51_X1's yib, nqp and nqa in each of its 256, was run once in the same work tree, by a script that is not part of the project, to see how far the state bisected for a class can stand from the least of the class. It took 28.0 and 65.4 core-minutes. Every record lies at or under the least found there, but for CMP42_X1's x1b: it upsets at 109 fC with X1 = X2 = 1 and the other inputs low, under its recorded 115.83 fC, because the level of X3 at the CO mux, two stages on, is in no class key. That state is a listed miss in `tests/test_qcrit.py`.
