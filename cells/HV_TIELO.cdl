* HV_TIELO: LO = 0 through the channel of MNLO on the kit's 3.3 V devices; no gate is tied to a rail
* MPDIODE holds hi at most one threshold below VDD from power-up, which turns MNLO on; LO then turns MPHOLD on,
* which holds hi at VDD
.SUBCKT HV_TIELO LO VDD VSS
*.PININFO LO:O VDD:B VSS:B
MPDIODE hi hi VDD VDD sg13_hv_pmos w=2.0u l=0.4u ng=1 m=1
MPHOLD hi LO VDD VDD sg13_hv_pmos w=2.0u l=0.4u ng=1 m=1
MNLO LO hi VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
.ENDS
