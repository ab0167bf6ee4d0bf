* an element the reader does not know
.subckt GARBLED A Y VDD VSS
X0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u
X1 Y A VDD VDD sg13_hv_pmos w=2u l=0.4u
L0 A Y 1n
.ends GARBLED
