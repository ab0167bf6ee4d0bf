* HV_BUF_X2: X = A, two inverters on the kit's 3.3 V devices; the output inverter is two HV_INV_X1 devices in parallel
.SUBCKT HV_BUF_X2 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
* INPUT INVERTER
MNA ab A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MPA ab A VDD VDD sg13_hv_pmos w=2.0u l=0.4u ng=1 m=1
* OUTPUT INVERTER AT TWICE THE WIDTH OF HV_INV_X1
MNX X ab VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=2
MPX X ab VDD VDD sg13_hv_pmos w=2.0u l=0.4u ng=1 m=2
.ENDS
