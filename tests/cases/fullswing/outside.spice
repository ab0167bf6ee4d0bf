* a device after .ends
.subckt GARBLED A Y VDD VSS
X0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends GARBLED
X1 Y A VDD VDD sg13_hv_pmos w=2u l=0.4u
