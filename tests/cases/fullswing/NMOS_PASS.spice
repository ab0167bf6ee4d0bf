* NMOS_PASS: P is pulled up by an NMOS with its gate at VDD, so it settles a threshold below VDD
.subckt NMOS_PASS A Y VDD VSS
X0 P VDD VDD VSS sg13_hv_nmos w=1u l=0.45u
X1 Y A N1 VSS sg13_hv_nmos w=1u l=0.45u
X2 N1 P VSS VSS sg13_hv_nmos w=1u l=0.45u
X3 Y A VDD VDD sg13_hv_pmos w=2u l=0.4u
X4 Y P VDD VDD sg13_hv_pmos w=2u l=0.4u
.ends NMOS_PASS
