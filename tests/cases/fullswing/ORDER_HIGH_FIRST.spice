* ORDER_HIGH_FIRST: H at 3.05 V (margin 0.08 V) comes before L at 0.10 V (margin 0.23 V)
.subckt ORDER_HIGH_FIRST YH YL VDD VSS
R2 VDD H 250
R3 H VSS 3050
X2 YH H VSS VSS sg13_hv_nmos w=1u l=0.45u
X3 YH H VDD VDD sg13_hv_pmos w=2u l=0.4u
R0 VDD L 3200
R1 L VSS 100
X0 YL L VSS VSS sg13_hv_nmos w=1u l=0.45u
X1 YL L VDD VDD sg13_hv_pmos w=2u l=0.4u
.ends ORDER_HIGH_FIRST
