* G has no driver, only a capacitor
.subckt GARBLED A Y VDD VSS
X0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u
X1 Y A VDD VDD sg13_hv_pmos w=2u l=0.4u
X2 Y G VSS VSS sg13_hv_nmos w=1u l=0.45u
Cw0 G VSS 1f
.ends GARBLED
