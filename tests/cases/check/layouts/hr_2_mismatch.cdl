* CASE: as hr_2.cdl, with both gates on A
.SUBCKT CASE A B VSS
MN0 X A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MN1 Z A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
.ENDS
