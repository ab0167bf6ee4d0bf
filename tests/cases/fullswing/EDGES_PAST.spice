* EDGES_PAST: H at 2.96 V and L at 0.34 V, just past the 2.97 V and 0.33 V limits at tt
.subckt EDGES_PAST YH YL VDD VSS
R0 VDD H 340
R1 H VSS 2960
X0 YH H VSS VSS sg13_hv_nmos w=1u l=0.45u
X1 YH H VDD VDD sg13_hv_pmos w=2u l=0.4u
R2 VDD L 2960
R3 L VSS 340
X2 YL L VSS VSS sg13_hv_nmos w=1u l=0.45u
X3 YL L VDD VDD sg13_hv_pmos w=2u l=0.4u
.ends EDGES_PAST
