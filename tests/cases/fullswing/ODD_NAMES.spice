* ODD_NAMES: net names as Magic writes them, one net spelt in two cases
.subckt ODD_NAMES YH YL VDD VSS
R0 VDD net/h[3] 250
R1 net/h[3] VSS 3050
X0 YH net/h[3] VSS VSS sg13_hv_nmos w=1u l=0.45u
X1 YH net/h[3] VDD VDD sg13_hv_pmos w=2u l=0.4u
R2 VDD a_n36_200# 3200
R3 A_N36_200# VSS 100
X2 YL a_n36_200# VSS VSS sg13_hv_nmos w=1u l=0.45u
X3 YL A_N36_200# VDD VDD sg13_hv_pmos w=2u l=0.4u
.ends ODD_NAMES
