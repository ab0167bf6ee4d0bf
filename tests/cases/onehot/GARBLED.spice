* GARBLED: the second MOSFET has lost its bulk and model
.subckt GARBLED A Y VDD VSS
X0 an A VSS VSS sg13_hv_nmos w=1u l=0.45u
X1 an A VDD
X2 Y an VSS VSS sg13_hv_nmos w=1u l=0.45u
X3 Y an VDD VDD sg13_hv_pmos w=2u l=0.4u
.ends GARBLED
