* PORTS: Y = !A on the kit's 3.3 V devices
.SUBCKT PORTS A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MP0 Y A VDD VDD sg13_hv_pmos w=2.0u l=0.4u ng=1 m=1
.ENDS
