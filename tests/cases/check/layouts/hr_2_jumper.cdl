* CASE: two NMOS with drains X and Z on a shared VSS source, the second gated by X
.SUBCKT CASE A VSS
MN0 X A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MN1 Z X VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
.ENDS
