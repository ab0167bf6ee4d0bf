* an inverter with a gate longer than the template draws
.SUBCKT LONG A Y VDD VSS
MN0 Y A VSS VSS sg13_hv_nmos w=1.0u l=0.5u ng=1 m=1
MP0 Y A VDD VDD sg13_hv_pmos w=2.0u l=0.4u ng=1 m=1
.ENDS
