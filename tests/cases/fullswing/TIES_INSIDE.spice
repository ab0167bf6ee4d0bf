* TIES_INSIDE: HI at 2.98 V and LO at 0.32 V at tt, just inside the 2.97 V and 0.33 V limits; both scale with VDD
.subckt TIES_INSIDE HI LO VDD VSS
R0 VDD HI 320
R1 HI VSS 2980
R2 VDD LO 2980
R3 LO VSS 320
.ends TIES_INSIDE
