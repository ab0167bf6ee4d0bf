* TWO_HOT: c1 follows A and c2 follows B, so with A and B high both lines are hot
.subckt TWO_HOT A B Y VDD VSS
X0 an A VSS VSS sg13_hv_nmos w=1u l=0.45u
X1 an A VDD VDD sg13_hv_pmos w=2u l=0.4u
X2 bn B VSS VSS sg13_hv_nmos w=1u l=0.45u
X3 bn B VDD VDD sg13_hv_pmos w=2u l=0.4u
X4 c0 A VSS VSS sg13_hv_nmos w=1u l=0.45u
X5 c0 B VSS VSS sg13_hv_nmos w=1u l=0.45u
X6 p0 A VDD VDD sg13_hv_pmos w=2u l=0.4u
X7 c0 B p0 VDD sg13_hv_pmos w=2u l=0.4u
X8 c1 an VSS VSS sg13_hv_nmos w=1u l=0.45u
X9 c1 an VDD VDD sg13_hv_pmos w=2u l=0.4u
X10 c2 bn VSS VSS sg13_hv_nmos w=1u l=0.45u
X11 c2 bn VDD VDD sg13_hv_pmos w=2u l=0.4u
X12 Y c0 VSS VSS sg13_hv_nmos w=1u l=0.45u
X13 Y c0 VDD VDD sg13_hv_pmos w=2u l=0.4u
.ends TWO_HOT
