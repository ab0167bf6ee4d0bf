.SUBCKT BAD A Y VDD VSS
MN0 Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u
this line is no device
.ENDS
