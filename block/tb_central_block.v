// Exhaustive testbench of central_block against the weighted sums of its inputs and outputs.
`timescale 1ns/1ps

module tb_central_block;

  localparam integer INPUTS = 20;
  localparam integer VECTORS = 1 << INPUTS;

  // The longest path through the specify delays of the cell models is 3.68 ns
  // (A1 to Yo of counter_1, Yi to C of counter_0, X1 to CA of the compressor).
  // Each vector is held for 10 ns, which leaves margin for the routed netlist.
  localparam integer SETTLE_NS = 10;

  // TIED INPUTS
  localparam A5_2 = 1'b1;     // HV_TIEHI
  localparam CMP_X4 = 1'b0;   // HV_TIELO

  // STIMULUS
  // vector[5:0] is a1_0a, a1_0b and a2_0 to a5_0, [10:6] a1_1 to a5_1, [14:11] a1_2 to a4_2,
  // [17:15] xi_2, yi_2, zi_2 and [19:18] cmp_x3, cmp_ci_n
  reg [INPUTS-1:0] vector;

  wire xo_0, yo_0, s_0;
  wire xo_1, yo_1, c_1;
  wire xo_2, yo_2, s_2, c_2;
  wire cmp_s, cmp_ca, cmp_co;
  wire [12:0] outputs = {xo_0, yo_0, s_0, xo_1, yo_1, c_1, xo_2, yo_2, s_2, c_2, cmp_s, cmp_ca, cmp_co};

  central_block dut (
    .a1_0a(vector[0]), .a1_0b(vector[1]),
    .a2_0(vector[2]), .a3_0(vector[3]), .a4_0(vector[4]), .a5_0(vector[5]),
    .a1_1(vector[6]), .a2_1(vector[7]), .a3_1(vector[8]), .a4_1(vector[9]), .a5_1(vector[10]),
    .a1_2(vector[11]), .a2_2(vector[12]), .a3_2(vector[13]), .a4_2(vector[14]),
    .xi_2(vector[15]), .yi_2(vector[16]), .zi_2(vector[17]),
    .cmp_x3(vector[18]), .cmp_ci_n(vector[19]),
    .xo_0(xo_0), .yo_0(yo_0), .s_0(s_0),
    .xo_1(xo_1), .yo_1(yo_1), .c_1(c_1),
    .xo_2(xo_2), .yo_2(yo_2), .s_2(s_2), .c_2(c_2),
    .cmp_s(cmp_s), .cmp_ca(cmp_ca), .cmp_co(cmp_co)
  );

  // REFERENCE MODEL
  function integer count(input [4:0] a);
    count = a[0] + a[1] + a[2] + a[3] + 2 * a[4];
  endfunction

  // t0, t1 and t2 are the counts of the three counters' own inputs
  function integer input_sum(input [INPUTS-1:0] v, input integer t0, t1, t2);
    input_sum = t0 + 2 * t1 + 4 * t2
              + 8 * v[15]
              + 16 * (v[17] + (v[16] ^ v[17]))  // zi_2 = a and yi_2 = a ^ b, two bits of weight 16
              + 8 * (v[18] + CMP_X4 + !v[19]);
  endfunction

  function integer output_sum(input [12:0] o);
    reg xo0, yo0, s0, xo1, yo1, c1, xo2, yo2, s2, c2, s, ca, co;
    begin
      {xo0, yo0, s0, xo1, yo1, c1, xo2, yo2, s2, c2, s, ca, co} = o;
      output_sum = xo0 + 2 * (xo1 + (yo0 ^ xo1)) + 4 * s0 + 16 * c1 + 16 * s2 + 32 * c2
                 + 8 * s + 16 * (ca + co);
    end
  endfunction

  // Every output from the cell functions, because the sums cannot tell apart two outputs of one weight
  // (cmp_ca and cmp_co, or c_1 and s_2) and xo_2, yo_2 and yo_1 carry no weight of their own.
  function [12:0] functions(input [INPUTS-1:0] v, input integer t0, t1, t2);
    reg xo0, yo0, s0, xo1, yo1, c1, xo2, yo2, s2, c2, c0, s1, ci, x12, x1234;
    begin
      xo2 = t2[0];
      yo2 = v[15] ^ t2[1];
      s2 = v[16] ^ t2[2];
      c2 = v[16] ? t2[2] : v[17];
      xo1 = t1[0];
      yo1 = xo2 ^ t1[1];
      s1 = yo2 ^ t1[2];
      c1 = yo2 ? t1[2] : v[15];
      xo0 = t0[0];
      yo0 = xo1 ^ t0[1];
      s0 = yo1 ^ t0[2];
      c0 = yo1 ? t0[2] : xo2;
      ci = !v[19];
      x12 = c0 ^ s1;
      x1234 = x12 ^ v[18] ^ CMP_X4;
      functions = {xo0, yo0, s0, xo1, yo1, c1, xo2, yo2, s2, c2,
                   x1234 ^ ci, x1234 ? ci : CMP_X4, x12 ? v[18] : c0};
    end
  endfunction

  // CHECK
  integer index;
  integer limit;
  integer checked;
  integer expected;
  integer got;
  integer t0, t1, t2;
  reg [12:0] reference;

  task fail(input [8*16-1:0] reason);
    begin
      $display("central_block: %0s at vector %0d", reason, index);
      $display("  a1_0a %b a1_0b %b  a5..a2 _0 %b  a5..a1 _1 %b  a4..a1 _2 %b  xi_2 %b yi_2 %b zi_2 %b  cmp_x3 %b cmp_ci_n %b",
               vector[0], vector[1], vector[5:2], vector[10:6], vector[14:11], vector[15], vector[16], vector[17],
               vector[18], vector[19]);
      $display("  xo_0 %b yo_0 %b s_0 %b  xo_1 %b yo_1 %b c_1 %b  xo_2 %b yo_2 %b s_2 %b c_2 %b  cmp_s %b cmp_ca %b cmp_co %b",
               xo_0, yo_0, s_0, xo_1, yo_1, c_1, xo_2, yo_2, s_2, c_2, cmp_s, cmp_ca, cmp_co);
      $display("  expected sum %0d, got %0d; outputs expected %b, got %b", expected, got, reference, outputs);
      $fatal(1, "central_block: %0s", reason);
    end
  endtask

  initial begin
    limit = VECTORS;
    if ($value$plusargs("vectors=%d", limit) && ($isunknown(limit) || limit < 1 || limit > VECTORS))
      $fatal(1, "central_block: +vectors=%0d is outside 1 to %0d", limit, VECTORS);
    checked = 0;

    for (index = 0; index < limit; index = index + 1) begin
      vector = index;
      #SETTLE_NS;

      t0 = count({vector[5:2], vector[0] & vector[1]});
      t1 = count(vector[10:6]);
      t2 = count({A5_2, vector[14:11]});
      expected = input_sum(vector, t0, t1, t2);
      reference = functions(vector, t0, t1, t2);
      got = output_sum(outputs);
      if ($isunknown(outputs))
        fail("X or Z output");
      if (got != expected)
        fail("mismatch");
      if (outputs !== reference)
        fail("output mismatch");
      checked = checked + 1;
    end

    if (checked != limit)
      $fatal(1, "central_block: %0d vectors checked, %0d applied", checked, limit);
    if (limit < VECTORS)
      $display("central_block: LIMITED by +vectors, %0d of %0d vectors checked", checked, VECTORS);
    else if (checked == VECTORS)
      $display("central_block: PASS, all %0d vectors checked", checked);
    else
      $fatal(1, "central_block: %0d vectors checked, not %0d", checked, VECTORS);
    $finish;
  end

endmodule
