* BPC51_X1: 5_1 borrow parallel counter, A1+A2+A3+A4+2*A5 = s0 + 2*s1 + 4*Q, Xo = s0, Yo = Xi^s1, S = Yi^Q, C = Yi ? Q : Zi, on the kit's 3.3 V devices
.SUBCKT BPC51_X1 A1 A2 A3 A4 A5 Xi Yi Zi Xo Yo S C VDD VSS
*.PININFO A1:I A2:I A3:I A4:I A5:I Xi:I Yi:I Zi:I Xo:O Yo:O S:O C:O VDD:B VSS:B
* INPUT INVERTERS
MNIA1 a1b A1 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPIA1 a1b A1 VDD VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
MNIA2 a2b A2 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPIA2 a2b A2 VDD VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
MNIA3 a3b A3 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPIA3 a3b A3 VDD VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
MNIA4 a4b A4 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPIA4 a4b A4 VDD VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
MNIA5 a5b A5 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPIA5 a5b A5 VDD VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
MNIXI xib Xi VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPIXI xib Xi VDD VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
MNIYI yib Yi VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPIYI yib Yi VDD VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
MNIZI zib Zi VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPIZI zib Zi VDD VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
* ENCODER STAGE A2: h = 1-HOT OF A1+A2
MNH0T h0 a2b a1b VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPH0T h0 A2 a1b VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
MNH0Z h0 A2 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MNH1A h1 A2 a1b VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPH1A h1 a2b a1b VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
MNH1B h1 a2b A1 VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPH1B h1 A2 A1 VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
MNH2T h2 A2 A1 VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPH2T h2 a2b A1 VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
MNH2Z h2 a2b VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
* ENCODER STAGE A3: k = 1-HOT OF A1+A2+A3
MNK0T k0 a3b h0 VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPK0T k0 A3 h0 VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
MNK0Z k0 A3 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MNK1A k1 A3 h0 VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPK1A k1 a3b h0 VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
MNK1B k1 a3b h1 VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPK1B k1 A3 h1 VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
MNK2A k2 A3 h1 VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPK2A k2 a3b h1 VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
MNK2B k2 a3b h2 VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPK2B k2 A3 h2 VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
MNK3T k3 A3 h2 VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPK3T k3 a3b h2 VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
MNK3Z k3 a3b VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
* ENCODER STAGE A4: r = 1-HOT OF (A1+A2+A3+A4) MOD 4
MNR0A r0 A4 k3 VSS sg13_hv_nmos w=1.2u l=0.45u ng=1 m=2
MPR0A r0 a4b k3 VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=2
MNR0B r0 a4b k0 VSS sg13_hv_nmos w=1.2u l=0.45u ng=1 m=2
MPR0B r0 A4 k0 VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=2
MNR1A r1 A4 k0 VSS sg13_hv_nmos w=1.2u l=0.45u ng=1 m=1
MPR1A r1 a4b k0 VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1
MNR1B r1 a4b k1 VSS sg13_hv_nmos w=1.2u l=0.45u ng=1 m=1
MPR1B r1 A4 k1 VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1
MNR2A r2 A4 k1 VSS sg13_hv_nmos w=1.2u l=0.45u ng=1 m=1
MPR2A r2 a4b k1 VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1
MNR2B r2 a4b k2 VSS sg13_hv_nmos w=1.2u l=0.45u ng=1 m=1
MPR2B r2 A4 k2 VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1
MNR3A r3 A4 k2 VSS sg13_hv_nmos w=1.2u l=0.45u ng=1 m=1
MPR3A r3 a4b k2 VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1
MNR3B r3 a4b k3 VSS sg13_hv_nmos w=1.2u l=0.45u ng=1 m=1
MPR3B r3 A4 k3 VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1
* XO = s0 = r1 | r3
MNS0A s0b r1 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MNS0B s0b r3 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPS0A ns0 r1 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1
MPS0B s0b r3 ns0 VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1
MNOUTXO Xo s0b VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MPOUTXO Xo s0b VDD VDD sg13_hv_pmos w=2.0u l=0.4u ng=1 m=1
* s1' = r2 | r3
MNS1A s1pb r2 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MNS1B s1pb r3 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPS1A ns1 r2 VDD VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
MPS1B s1pb r3 ns1 VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
MNS1I s1p s1pb VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPS1I s1p s1pb VDD VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
* Q GENERATOR: qb = !(k3 & A4 | A5 & s1')
MNQA qb k3 nqa VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MNQB nqa A4 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MNQC qb A5 nqc VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MNQD nqc s1p VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPQA nqp k3 VDD VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
MPQB nqp A4 VDD VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
MPQC qb A5 nqp VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
MPQD qb s1p nqp VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
MNQI q qb VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPQI q qb VDD VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
* ADDING A5: s1b = !(s1' ^ A5)
MNS1XA s1b A5 s1p VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPS1XA s1b a5b s1p VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
MNS1XB s1b a5b s1pb VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPS1XB s1b A5 s1pb VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
MNS1N s1 s1b VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPS1N s1 s1b VDD VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
* YO = Xi ^ s1
MNYOA yob Xi s1 VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPYOA yob xib s1 VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
MNYOB yob xib s1b VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPYOB yob Xi s1b VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
MNOUTYO Yo yob VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MPOUTYO Yo yob VDD VDD sg13_hv_pmos w=2.0u l=0.4u ng=1 m=1
* FULL ADDER: S = Yi ^ Q
MNSA sb Yi q VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPSA sb yib q VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
MNSB sb yib qb VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPSB sb Yi qb VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
MNOUTS S sb VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MPOUTS S sb VDD VDD sg13_hv_pmos w=2.0u l=0.4u ng=1 m=1
* FULL ADDER: C = Yi ? Q : Zi
MNCA cb Yi qb VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPCA cb yib qb VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
MNCB cb yib zib VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPCB cb Yi zib VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
MNOUTC C cb VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MPOUTC C cb VDD VDD sg13_hv_pmos w=2.0u l=0.4u ng=1 m=1
.ENDS
