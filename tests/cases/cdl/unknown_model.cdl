.SUBCKT BAD A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=1.0u l=0.13u
.ENDS
