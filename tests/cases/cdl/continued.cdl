* two fingers on a continuation line
.SUBCKT GOOD A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_hv_nmos
+ w=2.0u l=0.45u ng=2 m=1
MP0 Y A VDD VDD sg13_hv_pmos w=2000n l=400n
.ENDS
