* TIES_PAST: HI at 2.96 V and LO at 0.34 V at tt, just past the 2.97 V and 0.33 V limits; both scale with VDD
.subckt TIES_PAST HI LO VDD VSS
R0 VDD HI 340
R1 HI VSS 2960
R2 VDD LO 2960
R3 LO VSS 340
.ends TIES_PAST
