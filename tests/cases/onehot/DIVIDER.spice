* DIVIDER: line m is held at 85% of VDD by a resistor divider, neither hot nor cold
.subckt DIVIDER A Y VDD VSS
X0 an A VSS VSS sg13_hv_nmos w=1u l=0.45u
X1 an A VDD VDD sg13_hv_pmos w=2u l=0.4u
X2 Y an VSS VSS sg13_hv_nmos w=1u l=0.45u
X3 Y an VDD VDD sg13_hv_pmos w=2u l=0.4u
R0 VDD m 1500
R1 m VSS 8500
.ends DIVIDER
