* XOR2, input inverters and a complex gate Y = !(A&B | AN&BN)
* With the other input low, the output follows the switching input through its own inverter, so that
* side state is the slow one. Measured with ngspice at tt, 3.3 V, 25 C, 0.2 ns input slew, 10 fF load:
*   A to Y  when !B  rise 197 ps  fall 193 ps    when B  rise 120 ps  fall 112 ps
*   B to Y  when !A  rise 202 ps  fall 199 ps    when A  rise 155 ps  fall 110 ps
.subckt XOR2 A B Y VDD VSS
X0 AN A VSS VSS sg13_hv_nmos w=1u l=0.45u
X1 AN A VDD VDD sg13_hv_pmos w=2u l=0.4u
X2 BN B VSS VSS sg13_hv_nmos w=1u l=0.45u
X3 BN B VDD VDD sg13_hv_pmos w=2u l=0.4u
X4 Y A N1 VSS sg13_hv_nmos w=2u l=0.45u
X5 N1 B VSS VSS sg13_hv_nmos w=2u l=0.45u
X6 Y AN N2 VSS sg13_hv_nmos w=2u l=0.45u
X7 N2 BN VSS VSS sg13_hv_nmos w=2u l=0.45u
X8 P1 A VDD VDD sg13_hv_pmos w=4u l=0.4u
X9 P1 B VDD VDD sg13_hv_pmos w=4u l=0.4u
X10 Y AN P1 VDD sg13_hv_pmos w=4u l=0.4u
X11 Y BN P1 VDD sg13_hv_pmos w=4u l=0.4u
.ends XOR2
