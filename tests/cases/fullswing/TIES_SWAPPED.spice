* TIES_SWAPPED: HI near VDD and LO near VSS, with the functions of the two outputs exchanged
.subckt TIES_SWAPPED HI LO VDD VSS
R0 VDD HI 320
R1 HI VSS 2980
R2 VDD LO 2980
R3 LO VSS 320
.ends TIES_SWAPPED
