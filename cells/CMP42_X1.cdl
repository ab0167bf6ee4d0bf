* CMP42_X1: CO = (X1^X2) ? X3 : X1, CA = (X1^X2^X3^X4) ? CI : X4, S = X1^X2^X3^X4^CI on the kit's 3.3 V devices
.SUBCKT CMP42_X1 X1 X2 X3 X4 CI S CA CO VDD VSS
*.PININFO X1:I X2:I X3:I X4:I CI:I S:O CA:O CO:O VDD:B VSS:B
* XOR-XNOR MODULE X1 X2
MNINV1 x1b X1 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPINV1 x1b X1 VDD VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
MNXOR12T x12 x1b X2 VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPXOR12T x12 X1 X2 VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
MNXOR12P x12 X2 x1b VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPXOR12P x12 X2 X1 VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
MNXNR12T x12b X1 X2 VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPXNR12T x12b x1b X2 VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
MNXNR12P x12b X2 X1 VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPXNR12P x12b X2 x1b VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
* CO MUX
MNCOA cob x12 x3b VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPCOA cob x12b x3b VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
MNCOB cob x12b x1b VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPCOB cob x12 x1b VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
MNOUTCO CO cob VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MPOUTCO CO cob VDD VDD sg13_hv_pmos w=2.0u l=0.4u ng=1 m=1
* XOR-XNOR MODULE X3 X4
MNINV3 x3b X3 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPINV3 x3b X3 VDD VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
MNXOR34T x34 x3b X4 VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPXOR34T x34 X3 X4 VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
MNXOR34P x34 X4 x3b VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPXOR34P x34 X4 X3 VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
MNXNR34T x34b X3 X4 VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPXNR34T x34b x3b X4 VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
MNXNR34P x34b X4 X3 VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPXNR34P x34b X4 x3b VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
* XOR4 MUX
MNXOR4A x x12 x34b VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPXOR4A x x12b x34b VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
MNXOR4B x x12b x34 VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPXOR4B x x12 x34 VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
MNINVX xb x VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPINVX xb x VDD VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
* CA MUX
MNINV4 x4b X4 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPINV4 x4b X4 VDD VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
MNCAA cab x cib VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPCAA cab xb cib VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
MNCAB cab xb x4b VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPCAB cab x x4b VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
MNOUTCA CA cab VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MPOUTCA CA cab VDD VDD sg13_hv_pmos w=2.0u l=0.4u ng=1 m=1
* S MUX
MNINVCI cib CI VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPINVCI cib CI VDD VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
MNSA sb CI x VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPSA sb cib x VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
MNSB sb cib xb VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPSB sb CI xb VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
MNOUTS S sb VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MPOUTS S sb VDD VDD sg13_hv_pmos w=2.0u l=0.4u ng=1 m=1
.ENDS
