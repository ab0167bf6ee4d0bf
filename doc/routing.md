# In-cell routing

The generator places each stage of a cell with CP-SAT and then routes the stages from left to right, one z3 instance a stage (`jigsaw/route.py`). Every instance must end SAT or proven UNSAT within its resource limit. UNKNOWN or a hit limit stops the build.

## Layers

| layer | what it carries | where |
|---|---|---|
| Metal1 | risers from contacts and gate pads, horizontal trunks, jogs to a jumper column, pin landings | channel tracks 6 to 14, and in-row tracks clear of the diffusion contacts |
| Metal2 | jumpers between Via1 landings, each inside the channel and drawn as OBS in the LEF | columns at 0.24 + 0.48 k um, never on a pin's column |
| GatPoly | straight bridges over field oxide in the channel, with a Cont and a pad at each end | tracks 7 to 13 |

Series-stack diffusion nodes get no contact, so nothing has to reach them.

## A net in a stage

- A lower trunk collects the NMOS terminals and an upper trunk the PMOS terminals. Both lie on one track, or a Metal2 link joins them at one column. The stage edges and the pin land on either trunk.
- A terminal reaches its trunk on a straight riser, or on a riser to a jog track, a short jog and a jumper of its own when other nets' trunks lie in the way.
- Diffusion contacts of one net in one row may also join on an in-row trunk above the PMOS activ or below the NMOS activ. At least one of them then also reaches the channel, unless the net has nothing else.
- A net whose terminals all connect straight may run on a poly bridge instead of a Metal1 trunk.
- A trunk that only jumpers reach spans at least two columns, so that its Metal1 keeps M1.d. Metal1 still under M1.d after the solve is lengthened along its track where the space allows, and the checker refuses the cell otherwise.
- Different nets keep M1.b, M2.b and Gat.b in every position the solver can choose. Same-net shapes closer than the space rule are joined afterwards, so that the kit's space check sees no notch.

## Stages

Nets that cross a stage edge leave on a track of the left stage and enter the right stage on that track, or change track on a jumper in the first four columns. If the right stage is UNSAT with those tracks, it is routed again with its entry tracks free, and the left stage is routed again so that it leaves on them. Both are still one instance a stage.

Each stage is placed on its own, so the placement model keeps HR.2 only between drains of one stage. Where a sensitive pair has drains in two neighbouring stages, the generator puts spacer columns at the stage edge until they are HR.2 apart, before any routing. BPC51_X1 needs five. The checker's HR.2 then runs on the placed devices, with the net's label on the diffusion of every contact column, so that a placement that breaks HR.2 stops the build before any routing; the routed cell is still checked in whole. Once the checker accepts the routed cell, it measures on the GDS the least Euclidean distance between the drains of every HR.2 pair in each row, and the build writes these spacings to `build/check/NAME.hr2.tsv` for the datasheets. A pair whose nets have drains in no common row is listed with row `none` and no spacing.

## Before a solve

Every region is checked first. The nets that must cross each vertical cut are counted against the Metal1 tracks (and the poly tracks for nets that may bridge), and the vertical-constraint graph of the drops that have no jumper column in reach and no in-row trunk is searched for a cycle and for a chain longer than the tracks. Either is refused with the nets named, without a solve.

## Widening

UNSAT widens the cell, a counted number of times (eight):

1. a cell at the 0.83 um contact pitch moves to the 0.96 um pitch, where every contact and gate column lies on a Metal2 column and a jumper needs no jog;
2. a stage that takes nets from the stage before gets a spacer column at its left edge;
3. after that, a spacer column goes where the most nets cross. Units from that column on move one column right, and a diffusion shared there is joined again by activ, so no terminal is added.

The hint file can start a cell at the 0.96 pitch (`[placement] pitch = 960`). CMP42_X1 does, because at the 0.83 pitch its first stage did not end within a resource limit of 60 million units (with the QF_LIA solver of the first runs).

## Log

`build/generator.log` has one line for each placement solve and each routing instance, with its status, seconds and z3 resource units, then the number of Metal2 jumpers and poly bridges of each cell.

z3 runs a fixed tactic (simplify, propagate-values, solve-eqs, smt). Its QF_LIA solver, tried first, tries tactics under time limits, so two builds of CMP42_X1 ended on different shapes from the first stage on, which the `rebuilt` check would refuse. With the fixed tactic two builds with different hash seeds gave the same LEF and the same resource units for every instance, and the cell routed in about a quarter of the time. The solver takes the first SAT answer and does not search for fewer jumpers.

z3's answer also depends on the terms that the process made before, so a cell routed after another one in the same process can come out different. Every cell is therefore built in a process of its own (up to one a core), and its layout does not depend on which other cells the run builds or in which order. HV_INV_X1 was routed after CMP42_X1 in one process before, and its layout changed once when this came in. The pool of the BPC51_X1 issue still reused a worker process once it had finished a cell, so with fewer workers than cells (two on a 2-core machine) HV_INV_X1 was routed after CMP42_X1 again and came out different from the committed view. Since the CI-cost issue every worker process builds one cell and ends (`max_tasks_per_child=1`), and `tests/test_build.py` builds a test cell and the inverter with one worker and compares the inverter's LEF with the committed one.
