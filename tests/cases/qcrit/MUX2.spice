* transmission-gate mux, its select inverter and an output inverter
.subckt MUX2 D0 D1 S Y VDD VSS
XNSB SB S VSS VSS sg13_hv_nmos w=1u l=0.45u
XPSB SB S VDD VDD sg13_hv_pmos w=2u l=0.4u
XN0 D0 SB M VSS sg13_hv_nmos w=1u l=0.45u
XP0 D0 S M VDD sg13_hv_pmos w=2u l=0.4u
XN1 D1 S M VSS sg13_hv_nmos w=1u l=0.45u
XP1 D1 SB M VDD sg13_hv_pmos w=2u l=0.4u
XNY Y M VSS VSS sg13_hv_nmos w=1u l=0.45u
XPY Y M VDD VDD sg13_hv_pmos w=2u l=0.4u
.ends MUX2
