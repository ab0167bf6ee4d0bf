* PORTS_DIFFER: output Y is called Z here
.subckt PORTS_DIFFER A Z VDD VSS
X0 an A VSS VSS sg13_hv_nmos w=1u l=0.45u
X1 an A VDD VDD sg13_hv_pmos w=2u l=0.4u
X2 Z an VSS VSS sg13_hv_nmos w=1u l=0.45u
X3 Z an VDD VDD sg13_hv_pmos w=2u l=0.4u
.ends PORTS_DIFFER
