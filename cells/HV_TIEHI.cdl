* HV_TIEHI: HI = 1 through the channel of MPHI on the kit's 3.3 V devices; no gate is tied to a rail
* MNDIODE holds lo at most one threshold above VSS from power-up, which turns MPHI on; HI then turns MNHOLD on,
* which holds lo at VSS
.SUBCKT HV_TIEHI HI VDD VSS
*.PININFO HI:O VDD:B VSS:B
MNDIODE lo lo VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MNHOLD lo HI VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MPHI HI lo VDD VDD sg13_hv_pmos w=2.0u l=0.4u ng=1 m=1
.ENDS
