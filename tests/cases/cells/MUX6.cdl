* MUX6: Y = S ? D1 : D0, transmission gates with their select inverter
.SUBCKT MUX6 D0 D1 S Y VDD VSS
MN0 Y sb D0 VSS sg13_hv_nmos w=1.0u l=0.45u
MP0 Y S D0 VDD sg13_hv_pmos w=1.0u l=0.4u
MN1 Y S D1 VSS sg13_hv_nmos w=1.0u l=0.45u
MP1 Y sb D1 VDD sg13_hv_pmos w=1.0u l=0.4u
MN2 sb S VSS VSS sg13_hv_nmos w=1.0u l=0.45u
MP2 sb S VDD VDD sg13_hv_pmos w=2.0u l=0.4u
.ENDS
