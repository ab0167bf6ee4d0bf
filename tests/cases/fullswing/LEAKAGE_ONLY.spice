* LEAKAGE_ONLY: P is pulled up through an NMOS gated by A and nothing pulls it down, so with A low
* only leakage sets P. At tt ngspice 45 finds no operating point and falls back to a transient op.
.subckt LEAKAGE_ONLY A Y VDD VSS
X0 P A VDD VSS sg13_hv_nmos w=1u l=0.45u
X1 Y P VSS VSS sg13_hv_nmos w=1u l=0.45u
X2 Y P VDD VDD sg13_hv_pmos w=2u l=0.4u
.ends LEAKAGE_ONLY
