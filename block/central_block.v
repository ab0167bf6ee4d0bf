// Three contiguous BPC51_X1 counters with their embedded full adders, and a CMP42_X1 on the weight-8 column.
`timescale 1ns/1ps

module central_block (
  input  a1_0a, a1_0b, a2_0, a3_0, a4_0, a5_0,
  input  a1_1, a2_1, a3_1, a4_1, a5_1,
  input  a1_2, a2_2, a3_2, a4_2,
  input  xi_2, yi_2, zi_2,
  input  cmp_x3, cmp_ci_n,
  output xo_0, yo_0, s_0,
  output xo_1, yo_1, c_1,
  output xo_2, yo_2, s_2, c_2,
  output cmp_s, cmp_ca, cmp_co
);

  wire a1_0;    // a1_0a & a1_0b
  wire a5_2;    // tied high, a constant 8
  wire xi;      // xi_2 through the buffer
  wire c_0;     // bottom carry, weight 8
  wire s_1;     // middle sum, weight 8
  wire cmp_x4;  // tied low
  wire cmp_ci;

  // INPUT CELLS
  HV_AND2_X1 and_a1_0 (.A(a1_0a), .B(a1_0b), .X(a1_0));
  HV_BUF_X2 buffer_xi_2 (.A(xi_2), .X(xi));
  HV_TIEHI tie_a5_2 (.HI(a5_2));
  HV_TIELO tie_cmp_x4 (.LO(cmp_x4));

  // COUNTERS
  // Zi of a counter takes Xo of the counter two columns up, because the cell has no Zo pin (Zo = Xi).
  BPC51_X1 counter_2 (
    .A1(a1_2), .A2(a2_2), .A3(a3_2), .A4(a4_2), .A5(a5_2),
    .Xi(xi), .Yi(yi_2), .Zi(zi_2),
    .Xo(xo_2), .Yo(yo_2), .S(s_2), .C(c_2)
  );

  BPC51_X1 counter_1 (
    .A1(a1_1), .A2(a2_1), .A3(a3_1), .A4(a4_1), .A5(a5_1),
    .Xi(xo_2), .Yi(yo_2), .Zi(xi),
    .Xo(xo_1), .Yo(yo_1), .S(s_1), .C(c_1)
  );

  BPC51_X1 counter_0 (
    .A1(a1_0), .A2(a2_0), .A3(a3_0), .A4(a4_0), .A5(a5_0),
    .Xi(xo_1), .Yi(yo_1), .Zi(xo_2),
    .Xo(xo_0), .Yo(yo_0), .S(s_0), .C(c_0)
  );

  // COMPRESSOR
  HV_INV_X1 ci_inverter (.A(cmp_ci_n), .Y(cmp_ci));

  CMP42_X1 compressor (
    .X1(c_0), .X2(s_1), .X3(cmp_x3), .X4(cmp_x4), .CI(cmp_ci),
    .S(cmp_s), .CA(cmp_ca), .CO(cmp_co)
  );

endmodule
