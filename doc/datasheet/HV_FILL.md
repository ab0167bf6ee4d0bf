Written by `python -m jigsaw.datasheet` (`make datasheets`) from the sources named under each section. Do not edit it by hand.

# HV_FILL

HV_FILL fills a one-site gap and closes the rings (LEF CLASS CORE SPACER).

## Function and ports

| pin | direction | function | capacitance at tt (fF) |
|---|---|---|---|
| VDD | inout | power |  |
| VSS | inout | ground |  |

Source: `cells/HV_FILL.toml`, and `make lib`, Liberty `lib/jigsaw_hv_tt_3p30V_25C.lib`

## Transistor count

HV_FILL has no transistor. It is not taken from a paper, so there is no paper count to compare with.

Source: `cells/HV_FILL.cdl`

## Area

The cell is 0.48 um wide and 9.24 um high, 4.44 um2.

Source: `make views`, LEF `lef/HV_FILL.lef`

## Delay

HV_FILL has no signal pin, so it has no timing arc.

Source: `make lib`, Liberty `lib/jigsaw_hv_tt_3p30V_25C.lib`, `lib/jigsaw_hv_ss_3p00V_125C.lib` and `lib/jigsaw_hv_ff_3p60V_m40C.lib`

## Standby leakage

The power drawn from VDD in every legal input state, with the states of the least and the greatest.

| corner | states | least (pW) | in state | mean (pW) | greatest (pW) | in state |
|---|---|---|---|---|---|---|
| tt | 1 | 0 | no input | 0 | 0 | no input |
| ss | 1 | 0 | no input | 0 | 0 | no input |

A leakage of 0 is a supply current under 1e-15 A, which the operating point does not resolve.

Source: `make dc` from `build/extracted/HV_FILL.spice`, sha256 52d7ed943d6f…

## Critical charge

HV_FILL has no logic, so it has no critical-charge record.

Source: `cells/HV_FILL.toml`, which has no `[logic]` table

## HR.2 pairs

HV_FILL has no sensitive pair, so the checker writes no HR.2 report for it.

Source: `[placement] sensitive` of `cells/HV_FILL.toml`

## Layout

![HV_FILL layout](HV_FILL.png)

Source: `make views`, GDS `build/gds/HV_FILL.gds`, drawn by KLayout with the kit's `sg13g2.lyp`
