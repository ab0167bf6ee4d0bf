# jigsaw_hv template

Every cell of the library sits on the `jigsaw_hv` site and shares one frame: rails on the top and bottom edges, a closed ptap ring around the NMOS row, a closed ntap ring around the PMOS row, NWell and pSD edges at fixed heights and ThickGateOx over the whole cell. The template is our own and does not abut `sg13g2_stdcell`.

`jigsaw/template.py` derives every height below from the kit's DRC values, which `jigsaw/rules.py` reads from the kit's deck at build time. The only values chosen by us are the site, the track pitch and count, the ring widths, the rail width and the tracks of the gate contacts. All heights are measured from the centre of the VSS rail, in um.

## Template table

| item | value | from |
|---|---|---|
| site | `jigsaw_hv`, CLASS CORE, SYMMETRY Y, 0.48 wide | Metal2 pitch of the kit's technology LEF |
| height | 20 Metal1 tracks of 0.42, 8.40 | chosen, see the measurement below |
| rails | Metal1, 0.44 wide, centred on the cell edge (VSS at 0, VDD at 8.40) | chosen |
| outer ring sides | Activ 0.36 wide, centred on the rails and on the left and right cell edges | chosen, half is at least Act.a at a row end |
| inner ring sides | Activ 0.30 wide: ptap 2.32 to 2.62, ntap 4.94 to 5.24 | Gat.d above and below the gate pads |
| ring contacts | Cont on the rail strips at x = 0.24 + 0.48 k, under the rail | |
| NMOS row | Activ top at 1.88, bottom no lower than 0.61 (widest 1.27) | Cnt.e under the gate contact, pSD.c1 and pSD.j1 over the ring |
| PMOS row | Activ bottom at 5.68, top no higher than 7.79 (widest 2.11) | Cnt.e over the gate contact, pSD.d1 and pSD.i1 under the ring |
| gate contacts | NMOS on track 5 (2.10), PMOS on track 13 (5.46) | chosen |
| channel tracks | 6 to 12 (2.52 to 5.04), poly bridges on 7 to 11 | M1.b from both rows of gate pads, Gat.d from both rings |
| NWell edge | 3.78, overhanging the cell by 0.80 left, right and above (ring edge plus NW.e1) | midway between NW.f1 and NW.e1 |
| pSD | ptap ring plus pSD.c1 (0.03); PMOS band 5.28 to 8.19, 0.21 in from each cell edge | pSD.c1, pSD.i1, pSD.d1 |
| ThickGateOx | whole cell, overhanging by 0.45 on every side (ring edge plus TGO.a) | TGO.a |
| gates | vertical GatPoly rectangles, 0.45 (NMOS) and 0.40 (PMOS) long | Gat.a3, Gat.a4 |
| contact pitch | 0.83 (Cont, two Cnt.f and the NMOS gate), or 0.96 so that every contact and gate column lies on the Metal2 grid; a diffusion break is 0.51 at the 0.83 pitch (Act.b between the activ edges) | Cnt.f, Act.b; the hint file or the router's first widening picks 0.96 |
| pins | Metal1, a Via1 landing at x = 0.24 + 0.48 k on a Metal1 track, one column per pin, no Metal2 of the cell on that column | the block's Metal2 tracks need the offset 0.24 |
| Metal2 | jumpers 0.20 wide at x = 0.24 + 0.48 k, drawn as OBS in the LEF | M2.a, M2.c, M2.c1 |
| HV_TAP spacing | 38.4 (80 sites) between HV_TAP cells in a row | every cell ties its own wells; this keeps LU.a and LU.b (20) without them |

A one-site filler cannot hold two ring sides 0.36 wide with Act.b between them, so HV_FILL fills its rings solid. The overhangs of neighbours coincide, and at a row end they keep TGO.a, NW.e1 and pSD.a clean, so the library needs no HV_ENDCAP.

## Height

The first layouts used 18 tracks (7.56 um), which leave five Metal1 tracks in the channel. At that height the first stage of CMP42_X1 (the X1 and X2 inverter and the transmission gates of x12) was proven UNSAT by z3 with its pins and the nets that leave it, at the 0.96 pitch. With 20 tracks the same stage routes (about 4 s), and so did the lone transmission-gate mux of the router's tests. The two tracks more grow every cell by 0.84 um. The figures come from the router runs of the CMP42_X1 issue with the stage fixed as in `cells/CMP42_X1.toml`.

## Confirmation

The values were confirmed by `signoff run signoff/jigsaw.toml` on the views that `make` builds: drc passed for each cell placed between two HV_TAP cells, abutment passed on 21 side-by-side junctions in 8 rows that share their rails in both flips, and lef passed on the size, site and rails of all three cells. The generator's checker repeats the row-end case in `tests/test_check.py`.
