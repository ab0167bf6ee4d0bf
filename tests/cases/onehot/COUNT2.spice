* COUNT2: A+B as the 1-hot group c0, c1, c2 of static CMOS gates, and Y = !(A^B) from c1
.subckt COUNT2 A B Y VDD VSS
X0 an A VSS VSS sg13_hv_nmos w=1u l=0.45u
X1 an A VDD VDD sg13_hv_pmos w=2u l=0.4u
X2 bn B VSS VSS sg13_hv_nmos w=1u l=0.45u
X3 bn B VDD VDD sg13_hv_pmos w=2u l=0.4u
X4 c0 A VSS VSS sg13_hv_nmos w=1u l=0.45u
X5 c0 B VSS VSS sg13_hv_nmos w=1u l=0.45u
X6 p0 A VDD VDD sg13_hv_pmos w=2u l=0.4u
X7 c0 B p0 VDD sg13_hv_pmos w=2u l=0.4u
X8 c2 an VSS VSS sg13_hv_nmos w=1u l=0.45u
X9 c2 bn VSS VSS sg13_hv_nmos w=1u l=0.45u
X10 p2 an VDD VDD sg13_hv_pmos w=2u l=0.4u
X11 c2 bn p2 VDD sg13_hv_pmos w=2u l=0.4u
X12 c1 c0 VSS VSS sg13_hv_nmos w=1u l=0.45u
X13 c1 c2 VSS VSS sg13_hv_nmos w=1u l=0.45u
X14 p1 c0 VDD VDD sg13_hv_pmos w=2u l=0.4u
X15 c1 c2 p1 VDD sg13_hv_pmos w=2u l=0.4u
X16 Y c1 VSS VSS sg13_hv_nmos w=1u l=0.45u
X17 Y c1 VDD VDD sg13_hv_pmos w=2u l=0.4u
.ends COUNT2
