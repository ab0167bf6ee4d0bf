* HV_AND2_X1: X = A & B, a NAND2 and an inverter on the kit's 3.3 V devices
.SUBCKT HV_AND2_X1 A B X VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B
* NAND2: nb = !(A & B), the series NMOS at 1.2 um
MNA nb A ns VSS sg13_hv_nmos w=1.2u l=0.45u ng=1 m=1
MNB ns B VSS VSS sg13_hv_nmos w=1.2u l=0.45u ng=1 m=1
MPA nb A VDD VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
MPB nb B VDD VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
* OUTPUT INVERTER, as HV_INV_X1
MNX X nb VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MPX X nb VDD VDD sg13_hv_pmos w=2.0u l=0.4u ng=1 m=1
.ENDS
