# jigsaw_hv template

Every cell of the library sits on the `jigsaw_hv` site and shares one frame: rails on the top and bottom edges, a closed ptap ring around the NMOS row, a closed ntap ring around the PMOS row, NWell and pSD edges at fixed heights and ThickGateOx over the whole cell. The template is our own and does not abut `sg13g2_stdcell`.

`jigsaw/template.py` derives every height below from the kit's DRC values, which `jigsaw/rules.py` reads from the kit's deck at build time. The only values chosen by us are the site, the track pitch and count, the ring widths, the rail width and the tracks of the gate contacts. All heights are measured from the centre of the VSS rail, in um.

## Template table

| item | value | from |
|---|---|---|
| site | `jigsaw_hv`, CLASS CORE, SYMMETRY Y, 0.48 wide | Metal2 pitch of the kit's technology LEF |
| height | 22 Metal1 tracks of 0.42, 9.24 | chosen, see the measurement below |
| rails | Metal1, 0.44 wide, centred on the cell edge (VSS at 0, VDD at 9.24) | chosen |
| outer ring sides | Activ 0.36 wide, centred on the rails and on the left and right cell edges | chosen, half is at least Act.a at a row end |
| inner ring sides | Activ 0.30 wide: ptap 2.32 to 2.62, ntap 5.78 to 6.08 | Gat.d above and below the gate pads |
| ring contacts | Cont on the rail strips at x = 0.24 + 0.48 k, under the rail | |
| NMOS row | Activ top at 1.88, bottom no lower than 0.61 (widest 1.27) | Cnt.e under the gate contact, pSD.c1 and pSD.j1 over the ring |
| PMOS row | Activ bottom at 6.52, top no higher than 8.63 (widest 2.11) | Cnt.e over the gate contact, pSD.d1 and pSD.i1 under the ring |
| gate contacts | NMOS on track 5 (2.10), PMOS on track 15 (6.30) | chosen |
| channel tracks | 6 to 14 (2.52 to 5.88), poly bridges on 7 to 13 | M1.b from both rows of gate pads, Gat.d from both rings |
| NWell edge | 4.20, overhanging the cell by 0.80 left, right and above (ring edge plus NW.e1) | midway between NW.f1 and NW.e1 |
| pSD | ptap ring plus pSD.c1 (0.03); PMOS band 6.12 to 9.03, 0.21 in from each cell edge | pSD.c1, pSD.i1, pSD.d1 |
| ThickGateOx | whole cell, overhanging by 0.45 on every side (ring edge plus TGO.a) | TGO.a |
| gates | vertical GatPoly rectangles, 0.45 (NMOS) and 0.40 (PMOS) long | Gat.a3, Gat.a4 |
| contact pitch | 0.83 (Cont, two Cnt.f and the NMOS gate), or 0.96 so that every contact and gate column lies on the Metal2 grid; a diffusion break is 0.51 at the 0.83 pitch (Act.b between the activ edges) | Cnt.f, Act.b; the hint file or the router's first widening picks 0.96 |
| pins | Metal1, a Via1 landing at x = 0.24 + 0.48 k on a Metal1 track, one column per pin, no Metal2 of the cell on that column | the block's Metal2 tracks need the offset 0.24 |
| Metal2 | jumpers 0.20 wide at x = 0.24 + 0.48 k, drawn as OBS in the LEF | M2.a, M2.c, M2.c1 |
| HV_TAP | one at each row end, none inside a row | every cell ties its own wells (see Latch-up below) |

A one-site filler cannot hold two ring sides 0.36 wide with Act.b between them, so HV_FILL fills its rings solid. The overhangs of neighbours coincide, and at a row end they keep TGO.a, NW.e1 and pSD.a clean, so the library needs no HV_ENDCAP.

## Latch-up

The kit's latch-up rules bound the distance from a device to a tie: LU.a allows at most 20 um from any P+ Activ in NWell to an nSD-NWell tie, and LU.b the same from any N+ Activ in PWell to a pSD-PWell tie. In this template the ties are the rings of every cell. The NMOS row lies between the ptap ring on the VSS rail (top edge at 0.18) and the inner ptap ring (2.32), so no NMOS Activ is farther than 1.07 from a ptap. The PMOS row lies between the inner ntap ring (top edge at 6.08) and the ntap ring on the VDD rail (bottom edge at 9.06), so no PMOS Activ is farther than 1.49 from an ntap. Both figures hold in every cell, whatever its width, because the rings run along the whole cell.

HV_TAP therefore adds nothing to latch-up, and no spacing between HV_TAP cells follows from LU.a or LU.b. An earlier version of this table set 38.4 um, which left no row segment for BPC51_X1 (then 88.8 um), so OpenROAD's detailed placement failed at 40 and 50 um. The block flow now places HV_TAP only at the two ends of every row (`platform/jigsaw_hv/tapcell.tcl`), so that every row cell stands between two HV_TAP cells as in signoff's drc of a lone cell, and a row closes with a full tie. In `central_block` that puts the taps of a row 120 um apart, and the kit's deck ran LU.a and LU.b on the routed block in signoff's routed check with no error (`build/signoff/jigsaw/routed/extra.log` and `front.log`).

## Height

The first layouts used 18 tracks (7.56 um), which leave five Metal1 tracks in the channel. CMP42_X1 set the height, in runs of the router during the CMP42_X1 issue at the 0.96 um contact pitch:

| tracks | channel tracks | result |
|---|---|---|
| 18 | 5 | a stage of the X1 inverter and the x12 transmission gates and pairs, with pins X1 and X2 and with x12, x1b, X1 and X2 leaving it, proven UNSAT in 2 s |
| 20 | 7 | that stage routes in 4 s, but the stage of the second module stayed UNSAT in every stage order tried, and after two spacer columns |
| 22 | 9 | every stage of CMP42_X1 routes with no widening (`doc/cells.md`) |

The four tracks more grow every cell by 1.68 um, which costs HV_INV_X1 22% of its area. These runs used z3's QF_LIA solver. After the router moved to a fixed tactic (`doc/routing.md`), 18 and 20 tracks were tried again on the committed stages: at 18 tracks the first stage and at 20 tracks the fourth (the second module) stayed UNSAT after all eight widenings, so 22 tracks stand.

## Confirmation

The 22-track values were confirmed by `signoff run signoff/jigsaw.toml --only drc,abutment,lvs,lef,original,pex` on the views of HV_INV_X1, HV_TAP, HV_FILL and CMP42_X1, during the CMP42_X1 issue: drc passed for each cell placed between two HV_TAP cells, abutment passed on signoff's rows of every pair of row cells in both flips, and lef passed on the size, site, rails and pins of all four cells. The generator's checker repeats the row-end case in `tests/test_check.py`.
