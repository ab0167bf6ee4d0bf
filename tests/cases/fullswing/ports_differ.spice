* port Y is called Z here
.subckt GARBLED A Z VDD VSS
X0 Z A VSS VSS sg13_hv_nmos w=1u l=0.45u
X1 Z A VDD VDD sg13_hv_pmos w=2u l=0.4u
.ends GARBLED
