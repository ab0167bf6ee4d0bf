Design review
=============

The plan was read against its budgets, its limits and ordinary operation, and each finding below was fixed in the plan. The table keeps every finding with the test or run that covers it. Where the part is not built yet, the ``plan:`` row of ``signoff/pending`` that will cover it is named instead.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - item
     - failing case
     - severity
     - fix
     - covered by
   * - DR-1
     - HV_TAP with ThickGateOx and NWell stopping at the cell edge gives TGO.a, NW.e1 and pSD.a errors at both row ends, and signoff's drc places every cell between two HV_TAP cells.
     - high
     - ThickGateOx overhangs the outer ring edge by TGO.a, NWell the ntap ring by NW.e1, and the row-end pSD is at least pSD.a wide. No HV_ENDCAP is needed.
     - signoff drc on all three cells and abutment; the lone-cell and row-end cases of ``tests/test_check.py``
   * - DR-2
     - The generator's checker stops the build on a broken HR.2, and signoff scores a failed build as no catch, so the two hardening faults could never count as caught.
     - high
     - Both hardening faults are own tests given as ``command`` and ``says``.
     - the ``open_ring`` and ``hr2_constraint`` faults of ``signoff/jigsaw.toml`` (caught by the checker, which prints HR.1 and HR.2); ``test_counter_pair_h1_h2_binds_in_each_row`` in ``tests/test_solvers.py``
   * - DR-3
     - ``bpm6x6`` needs HV_AND2_X1 and tie cells, and a one-site gap without HV_FILL breaks TGO.e and NW.b.
     - high
     - The central set (HV_INV_X1, HV_TAP, HV_FILL, BPC51_X1, CMP42_X1) routes first in ``central_block``.
     - HV_FILL is drawn and passes drc and abutment; ``central_block`` fills its rows with HV_FILL (560 after the critical-charge change) and passes signoff's routed check (``block/report.md``)
   * - DR-4
     - Screening every node in every state for critical charge takes about 34 min on 8 cores against 5.
     - high
     - States grouped into classes, 10 bisection steps to 1 fC, the worst states recorded with a hash of the extracted netlist.
     - ``plan:qcrit``
   * - DR-5
     - An NMOS passing VDD settles at 2.85 V at tt, below the logic check's bar, and the inverter it drives leaks by orders of magnitude.
     - high
     - Rule FS.1, met with transmission gates or PMOS restorers.
     - FS.1 stands in ``rules/hardening.toml``; ``tests/test_fullswing.py`` judges the DC tables of the extracted netlists (a planted node at 2.85 V fails, CMP42_X1 passes in all 32 states and BPC51_X1 in all 256 at tt and ss)
   * - DR-6
     - CP-SAT with one worker could not prove a three-level objective on a 55-device row.
     - high
     - Width as a decision problem upward from the Euler trail bound, misalignment as a bound, staged placement for large cells, and FEASIBLE or UNKNOWN at the limit is a failure.
     - ``tests/test_solvers.py`` (OPTIMAL, proven INFEASIBLE, a limit too small) and the status lines of ``build/generator.log``; CMP42_X1 is placed in six stages and BPC51_X1 in twelve
   * - DR-7
     - A 7 x 7 grid over every side state at three corners is about four times the characterisation budget.
     - high
     - One timing group a pin and output with the slowest side state at each entry, side states searched outside CI (DR-15), a grid for each pin set by measured interpolation error, and a few states a grid point in CI.
     - signoff liberty and arcs at tt, ss and ff; the XOR2 case of ``tests/test_side_states.py``; the grids and core-minutes in ``doc/sides.md`` and ``build/characterise.log``
   * - DR-8
     - The plan's stages add to 104 to 180 min on a 2-core machine.
     - medium
     - Budgets in core-minutes, and ``.ci/run`` prints ``nproc`` and the wall and CPU time of each stage.
     - the stage table of ``.ci/run``; a clean clone of the characterisation issue run with ``.ci/run`` on two cores (``taskset -c 0,1``, ``nproc`` 2) took 54.7 min and 94.8 core-minutes with both counters characterised and signed off, while another clone ran on the other six cores, so the risk stays open for the critical-charge and block stages still to come
   * - DR-9
     - Three XOR-XNOR modules and three muxes make 42 transistors, not 40.
     - low
     - Two XOR-XNOR modules and four muxes, output buffers counted on top.
     - the transistor count of ``doc/cells.md``, taken from ``cells/CMP42_X1.cdl`` (40 plus 8)
   * - DR-10
     - 480 of FA_1H's 512 input states are not 1-hot, and they dominate a plain leakage mean.
     - low
     - Leakage over the 32 legal states only.
     - the ``legal`` key of a cell's hints, with ``test_leakage_rows_hold_exactly_the_legal_states`` in ``tests/test_characterise.py``; ``plan:FA_1H`` for the cell itself
   * - DR-11
     - A full Metal1 crossing cuts every channel track, so the lone transmission-gate mux (d0 s y sb d1 below, d1 s y sb d0 above, gates aligned) and CMP42_X1 cannot route on Metal1 and poly at any width.
     - high
     - Metal2 jumpers between Via1 landings cross the channel; each net gets a lower and an upper trunk joined by a Metal2 link.
     - ``test_lone_transmission_gate_mux_routes`` and ``test_two_nets_cross_the_channel`` in ``tests/test_route.py``; the route of CMP42_X1 in ``build/generator.log``
   * - DR-12
     - One encoder stage of BPC51_X1 is UNSAT with Metal1 and poly while its worst cut is below capacity.
     - high
     - The pre-check also searches the vertical-constraint graph of the drops for a cycle or a chain longer than the tracks, and Metal2 jumpers break such chains.
     - ``test_encoder_stage_with_its_hr2_pairs_routes`` in ``tests/test_route.py``, which builds the last encoder stage of BPC51_X1 (eight NMOS and eight PMOS pass devices, both 1-hot groups HR.2 apart) as the case ``ROTATE4``; ``test_cycle_without_a_jumper_column_is_refused``, ``test_chain_longer_than_the_tracks_is_refused`` and the cases beside them
   * - DR-13
     - Gate pads between contact columns 0.415 um away cannot reach a riser on the 0.48 um grid where both neighbours cross the channel.
     - medium
     - Risers on every contact and gate column, jogs to the Metal2 and pin columns, and a 0.96 um contact pitch that puts every column on the grid when a cell needs it.
     - ``test_gate_off_the_metal2_grid_routes`` in ``tests/test_route.py`` (a gate 0.22 um off the grid)
   * - DR-14
     - An encoder stage gave no answer from z3 in 600 s, and UNKNOWN fails, so Metal2 would never have been tried.
     - medium
     - Metal2 is in every instance from the start, one instance a placement stage, each with its own resource limit.
     - ``test_instance_over_its_rlimit_fails`` in ``tests/test_route.py``; the status, seconds and resource units of every instance in ``build/generator.log``
   * - DR-15
     - BPC51_X1 at one corner with a 9 x 10 grid: the side-state sweep takes 9.3 core-minutes and the tables 12 to 34, so three corners of this cell alone take 64 to 130 core-minutes against 40 for the library.
     - high
     - The search runs outside CI (``make sides``) and is committed as ``sides/NAME.toml`` with the netlist's sha256. One session a pin and corner steps through the side states and slews in one transient a load, and CI simulates at each grid point only the kept states that are within 1% of the slowest there. reltol 1e-3 was compared with 1e-4 on each cell and kept 1e-4 (53% and 64% off on a transition).
     - ``test_characterisation_refuses_a_bad_record_with_the_cell_name`` in ``tests/test_characterise.py`` and the record tests of ``tests/test_sweep.py`` (stale hash, missing, garbled); the search took 21.1 core-minutes for CMP42_X1 and 217.7 for BPC51_X1 outside CI; ``make lib`` spent 21.5 core-minutes of ngspice CPU for the five cells at three corners in ``build/characterise.log`` of a two-core clean clone (24.2 on six cores beside it, 19.4 in the work tree alone)
   * - DR-16
     - A3 to S falling, states P (1.82 ns) and Q (1.70 ns) at 10 fF: a slow slew moves P by -0.1 ns and Q by +0.3 ns, so a table taken from P alone reads 14% low there.
     - medium
     - The search times every sensitising state at the four corners of the grid at tt, ss and ff and keeps every state within 1% of the slowest anywhere. Each table entry is the largest over the states simulated there.
     - ``test_table_takes_the_larger_of_two_states_that_swap_across_the_grid``, ``test_states_that_swap_across_the_grid_are_both_kept`` and the point-cover tests in ``tests/test_sweep.py``; the kept states and where each is the slowest in ``doc/sides.md``
   * - DR-17
     - A DC state of BPC51_X1 costs 0.45 to 0.6 s as a deck of its own, and the FS.1 bench, the 1-hot bench, the leakage run and their unit tests each solved the same states again, while ff, which every ``leakage_power`` needs, had no line in the budget.
     - medium
     - Every legal state of each cell is solved once at tt, ss and ff, in one ngspice session a cell and corner that steps the inputs with ``alter`` and ``op`` (``make dc``). FS.1, the 1-hot test, the output check and ``leakage_power`` read the tables, and no test solves those states again.
     - the CPU time of the ``dc-states`` stage in the stage table of ``.ci/run``; ``test_counter_table_agrees_with_a_separate_op_deck`` in ``tests/test_dc.py`` (one state of BPC51_X1 at tt, every net within 1 mV and the supply current within 1%); the table readers' refusals in the same file
   * - DR-18
     - A BPC51_X1 input whose port is only its Via1 landing (0.21 x 0.29 um), with the rest of its own Metal1 in OBS touching it, cannot be reached. The detailed router keeps M1.b (0.18 um) from OBS of the pin's own net as from any other, so every access point fails, while signoff's lef check still passes. With the whole Metal1 tree as the port, pin access took 25 of 25.4 minutes of routing a probe block.
     - high
     - Each signal port is its Via1 landing and its own Metal1 within 0.5 um of it (``PORT_REACH`` in ``jigsaw/lef.py``). The rest of that net's Metal1 continues as OBS from the edge of that window with no gap, so all metal still lies under a PIN or OBS.
     - ``tests/test_lef.py`` (every landing of the committed LEFs at least M1.b from every Metal1 OBS, measured 195 nm least on CMP42_X1 and BPC51_X1; a case 1 nm inside M1.b; the least of two OBS in both orders); signoff's lef check; pin access in ``build/block/central_block/flow.log`` (24 to 43 s of CPU for the whole central_block in the runs of this issue)
   * - DR-19
     - Signoff re-simulates every arc of the counters in several side states at each corner, about 11 core-minutes for BPC51_X1 and 13 for BPC61_X1, against 20 for the whole signoff stage with its faults.
     - high
     - The signoff stage gets 40 core-minutes, set again from the first run with both counters in the Liberty, and every stage's CPU time is recorded. The ``bpc51_swap`` fault's logic run is limited to the items of BPC51_X1, the only cell that its patch touches.
     - the ``signoff`` row of the stage table of ``.ci/run``; a clean clone of the characterisation issue on two cores (``taskset -c 0,1``) spent 64.0 core-minutes in signoff (logic 569 s, arcs 1460 s, faults 742 s of wall time) and one on six cores 64.3, past the 40 of this line, so ``budget:signoff`` stands in ``signoff/pending``
   * - DR-20
     - OpenROAD's detailed router stacked Via2 on Via1 (and Via3 on Via2) with no wire between them, leaving islands of two via pads on Metal2 and Metal3 of about 0.078 um2 against the kit's AREA of 0.144 um2. The router reported no violation, and the block's DRC found four M2.d and three M3.d errors.
     - high
     - The platform's technology LEF is the kit's with only the vias whose upper pad alone meets its layer's AREA along the layer's direction (``python -m jigsaw.platform``, run by ``make block``), so every island of a stack holds one whole pad.
     - ``tests/test_platform.py`` (the vias kept from the kit's LEF, a pad 0.005 um short of AREA dropped, a missing AREA or a garbled RECT refused); signoff's routed check on central_block
   * - DR-21
     - On a slow machine (a KVM Xeon at 2.0 GHz) the same commit took 195.5 core-minutes against 80.7 on the machine of the earlier landings, about 108 minutes on two of its cores at 90% use, past 60. The stage budgets added to 182 against a stated 180, and BPC61_X1 alone adds about 100 core-minutes.
     - high
     - The budgets are set for the slow machine and given for today's content (197 core-minutes) and for the full library (342) apart. The stage table names the processor beside ``nproc``, so that times are compared only on the same kind of processor, and ``budget:ci-2-core`` carries the estimate of each landing. BPC61_X1 enters only after a measured run of its extracted netlist.
     - the stage table of ``.ci/run`` (``jigsaw/stages.py``, whose record opens with the processor line; ``tests/test_stages.py`` refuses a record without it and flags a stage just past its budget); ``budget:ci-2-core`` in ``signoff/pending``; ``plan:BPC61_X1`` for the measured run
   * - DR-22
     - Signoff's routed check needs every row cell of the library in its one routed block. Until ``bpm6x6`` exists that block is ``central_block``, so a new row cell that is not placed in it fails ``signoff run``. If the mapping study needed BPC61_X1, FA_1H or ONEHOT4_ENC, the fixed order would put ``bpm6x6`` before the cells that it needs.
     - high
     - Every new row cell enters the routed block in its own landing on a checked path. HV_AND2_X1 and HV_BUF_X2 stand in front of counter inputs of ``central_block`` and HV_TIEHI and HV_TIELO drive two of its constant inputs, which the block's testbench holds at the ties' levels. The mapping study (``doc/bpm6x6.md``) lists the cells that ``bpm6x6`` needs, and a cell of the later list that it needs moves ahead of the block.
     - signoff's routed check on ``central_block`` with the four cells placed; the block's testbench on the structural and routed netlists; ``plan:bpm6x6`` in ``signoff/pending`` with the cells the study found
   * - DR-23
     - Signoff ran abutment, logic and arcs side by side (766 s) and then its faults (1108 s). A counter's logic check is one single-thread transient a corner, so BPC61_X1's at ss would take about 22 minutes, and signoff about 29 minutes on any number of cores.
     - medium
     - The signoff wall budget is read as that critical path. The counters' worst delay becomes a budget figure, because signoff sizes each logic step from the largest delay in the Liberty, and the delay study comes before BPC61_X1.
     - the signoff check times from ``report.json`` in each closing note; ``budget:signoff`` in ``signoff/pending``; ``plan:delay-study`` and ``plan:BPC61_X1``
   * - DR-24
     - Each legal state is solved once a corner at about 0.34 s with set-up on the slow machine. BPC61_X1's 512 states at three corners take 5.9 to 8.7 core-minutes, and one session a corner 2 to 3 minutes on one thread, so the full library needs 10 to 15 core-minutes against 7.
     - medium
     - The full library's DC budget is 15 core-minutes, and a cell with more than 256 states splits its session so that none runs past 2 minutes.
     - the ``dc-states`` row of the stage table (7 core-minutes for today's cells, none of which has more than 256 states); ``plan:BPC61_X1`` for the split session
   * - DR-25
     - On the slow machine BPC51_X1 took 42 of the 50.3 core-minutes of characterisation, against 30 for the whole library, and BPC61_X1 would take about 56 more. The one option probed that gains much, reltol 1e-3, moved crossings by 13.5 ps.
     - medium
     - The budget of 30 holds only with a measured cheaper method that moves no delay by more than 0.5% or 0.5 ps and no transition by more than 1%, and the full library is budgeted at 70.
     - the option study (``make options``, table in ``doc/characterisation.md``; ``tests/test_options.py`` for its limits and ``tests/test_old_options.py`` for one BPC51_X1 deck at the options before the study); ``budget:characterise`` in ``signoff/pending`` while it is over
   * - DR-26
     - The first critical-charge screen of BPC51_X1 on the 4-inverter load found r0 at 26 fC and r2, r1, r3 and s0b at 41 to 49 fC, under the 50 fC limit. A 1-hot line of R is held only through one transmission gate, and r0 drives no gate.
     - high
     - The R rotator uses NMOS w = 1.2 um and PMOS w = 2.0 um with two of each device on r0, and the s0 NOR's PMOS w = 2.0 um. The least held charge is now 57 fC (r2). The cell is 93.60 um wide against 88.80, its worst delay at tt 1.99 ns against 1.94 and its mean leakage at tt 18.1 pW against 16.1.
     - ``make qcrit-screen`` (``qcrit/BPC51_X1.toml``, ``doc/hardening.md``); the ``qcrit_BPC51_X1`` row of ``signoff/jigsaw.toml``, which strikes every recorded bracket again
   * - SR-1
     - Transmission-gate outputs of CMP42_X1 and the counters connect an input pin through a channel to an output pin, so the driver of X3 charges the next cell's input through two gates. Liberty gives X3 a fixed small capacitance and a delay from an ideal ramp, so the routed path times too fast.
     - medium
     - Every output is driven by an inverter or buffer inside the cell, so no input pin has a channel path to an output pin. The datasheet counts these transistors.
     - rule in ``doc/cells.md``; S, CA and CO of ``cells/CMP42_X1.cdl`` and Xo, Yo, S and C of ``cells/BPC51_X1.cdl`` are inverter outputs
   * - SR-2
     - FA_1H has no legal single-input move on its U and V lines, so only Q has arcs and the 1-hot paths stay untimed.
     - medium
     - U and V arcs are paired moves between legal states, one line falling as another rises, measured with skew in both orders, and each related pin gets the worst delay of its own edge.
     - rule in ``doc/cells.md``; ``plan:FA_1H``
   * - SR-3
     - CMP42_X1's X3 and CI drew 1.5 to 2 times their Liberty capacitance in side states that no timing arc keeps.
     - medium
     - Pin capacitance is the largest over every legal side state, which ``make sides`` searches.
     - ``tests/test_pin_capacitance.py``
   * - SR-4
     - The critical-charge screen bisected each node in one state, and BPC51_X1's yib, recorded at 1024 fC, upset near 110 fC with other mux data.
     - medium
     - Every sensitised class is bisected, its key holding nearby levels, and the least kept.
     - ``tests/test_qcrit.py``

SR-1 and SR-2 come from a second reading of the plan. Nothing was simulated for them, because neither cell is drawn yet.
