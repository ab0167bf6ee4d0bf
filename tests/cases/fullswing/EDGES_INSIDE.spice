* EDGES_INSIDE: H at 2.98 V and L at 0.32 V, just inside the 2.97 V and 0.33 V limits at tt
.subckt EDGES_INSIDE YH YL VDD VSS
R0 VDD H 320
R1 H VSS 2980
X0 YH H VSS VSS sg13_hv_nmos w=1u l=0.45u
X1 YH H VDD VDD sg13_hv_pmos w=2u l=0.4u
R2 VDD L 2980
R3 L VSS 320
X2 YL L VSS VSS sg13_hv_nmos w=1u l=0.45u
X3 YL L VDD VDD sg13_hv_pmos w=2u l=0.4u
.ends EDGES_INSIDE
