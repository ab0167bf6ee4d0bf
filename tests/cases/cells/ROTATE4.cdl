* ROTATE4: r = k rotated by A4, the last 1-hot encoder stage of BPC51_X1 with its select inverter
.SUBCKT ROTATE4 A4 k0 k1 k2 k3 r0 r1 r2 r3 VDD VSS
MNIA4 a4b A4 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPIA4 a4b A4 VDD VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
MNR0A r0 A4 k3 VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPR0A r0 a4b k3 VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
MNR0B r0 a4b k0 VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPR0B r0 A4 k0 VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
MNR1A r1 A4 k0 VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPR1A r1 a4b k0 VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
MNR1B r1 a4b k1 VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPR1B r1 A4 k1 VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
MNR2A r2 A4 k1 VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPR2A r2 a4b k1 VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
MNR2B r2 a4b k2 VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPR2B r2 A4 k2 VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
MNR3A r3 A4 k2 VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPR3A r3 a4b k2 VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
MNR3B r3 a4b k3 VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPR3B r3 A4 k3 VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
.ENDS
