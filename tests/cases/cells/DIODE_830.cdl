* DIODE_830: HV_TIEHI with a 0.6 um diode NMOS at the 0.83 um contact pitch, where the generator drew a GatPoly to Activ space of 40 nm (Gat.d)
* MNDIODE holds lo at most one threshold above VSS from power-up, which turns MPHI on; HI then turns MNHOLD on,
* which holds lo at VSS
.SUBCKT DIODE_830 HI VDD VSS
*.PININFO HI:O VDD:B VSS:B
MNDIODE lo lo VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MNHOLD lo HI VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MPHI HI lo VDD VDD sg13_hv_pmos w=2.0u l=0.4u ng=1 m=1
.ENDS
