Written by `python -m jigsaw.datasheet` (`make datasheets`) from the sources named under each section. Do not edit it by hand.

# HV_TAP

HV_TAP ties VSS to the substrate and VDD to the NWell (LEF CLASS CORE WELLTAP).

## Function and ports

| pin | direction | function | capacitance at tt (fF) |
|---|---|---|---|
| VDD | inout | power |  |
| VSS | inout | ground |  |

Source: `cells/HV_TAP.toml`, and `make lib`, Liberty `lib/jigsaw_hv_tt_3p30V_25C.lib`

## Transistor count

HV_TAP has no transistor. It is not taken from a paper, so there is no paper count to compare with.

Source: `cells/HV_TAP.cdl`

## Area

The cell is 0.96 um wide and 9.24 um high, 8.87 um2.

Source: `make views`, LEF `lef/HV_TAP.lef`

## Delay

HV_TAP has no signal pin, so it has no timing arc.

Source: `make lib`, Liberty `lib/jigsaw_hv_tt_3p30V_25C.lib`, `lib/jigsaw_hv_ss_3p00V_125C.lib` and `lib/jigsaw_hv_ff_3p60V_m40C.lib`

## Standby leakage

The power drawn from VDD in every legal input state, with the states of the least and the greatest.

| corner | states | least (pW) | in state | mean (pW) | greatest (pW) | in state |
|---|---|---|---|---|---|---|
| tt | 1 | 0 | no input | 0 | 0 | no input |
| ss | 1 | 0 | no input | 0 | 0 | no input |

A leakage of 0 is a supply current under 1e-15 A, which the operating point does not resolve.

Source: `make dc` from `build/extracted/HV_TAP.spice`, sha256 8bf295585bb1…

## Critical charge

HV_TAP has no logic, so it has no critical-charge record.

Source: `cells/HV_TAP.toml`, which has no `[logic]` table

## HR.2 pairs

HV_TAP has no sensitive pair, so the checker writes no HR.2 report for it.

Source: `[placement] sensitive` of `cells/HV_TAP.toml`

## Layout

![HV_TAP layout](HV_TAP.png)

Source: `make views`, GDS `build/gds/HV_TAP.gds`, drawn by KLayout with the kit's `sg13g2.lyp`
