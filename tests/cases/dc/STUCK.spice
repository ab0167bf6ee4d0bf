* STUCK: P is pulled up through an NMOS gated by the complement of A, and nothing pulls it down, so
* with A high only leakage sets P and ngspice 45 finds no operating point in the second state
.subckt STUCK A Y VDD VSS
X0 AN A VSS VSS sg13_hv_nmos w=1u l=0.45u
X1 AN A VDD VDD sg13_hv_pmos w=2u l=0.4u
X2 P AN VDD VSS sg13_hv_nmos w=1u l=0.45u
X3 Y P VSS VSS sg13_hv_nmos w=1u l=0.45u
X4 Y P VDD VDD sg13_hv_pmos w=2u l=0.4u
.ends STUCK
