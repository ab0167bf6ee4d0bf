# bpm6x6 mapping

`bpm6x6` multiplies two 6-bit operands J and K. Each partial product pp_ij = j_i & k_j, of weight 2^(i+j), is made by an HV_AND2_X1, and the 36 of them are reduced by five BPC51_X1 counters in one chain at columns 1 to 5 and nine CMP42_X1. The block ends in the two numbers of the borrow counter paper ("An Extra-Regular, Compact, Low-Power Multiplier Design Using Triple-Expansion Schemes and Borrow Parallel Counter Circuits", section 3), J*K = P + Q*2^5 with P = p10..p0 and Q = q10..q5, where we read q_i as the bit of weight 2^i. Columns 0 to 4 therefore end in one bit each and columns 5 to 10 in two, and nothing reaches column 11.

The mapping is the table `block/bpm6x6_mapping.toml`, written by hand. `make mapping` (`jigsaw/mapping.py`) reads it, builds every cell from the `[logic]` functions of its `cells/NAME.toml` and proves that the weighted outputs sum to J*K for all 4096 operand pairs. No Verilog, placement or timing of the block exists yet.

## Counter chain

A BPC51_X1 in column c counts T = A1+A2+A3+A4+2·A5 = s0 + 2·s1 + 4·Q, so A1 to A4 weigh 2^c, A5 weighs 2^(c+1), and s0, s1 and Q land in columns c, c+1 and c+2. The cell gives Xo = s0, Yo = Xi ^ s1, S = Yi ^ Q and C = Yi ? Q : Zi. In the chain, Xi of counter c is Xo of counter c+1, Yi is Yo of counter c+1 and Zi is Xo of counter c+2, as in `central_block`. The embedded full adder of counter c then adds s0 of c+2, s1 of c+1 and Q of c, so S weighs 2^(c+2) and C weighs 2^(c+3).

The two ends of the chain differ:

- At the bottom, Xi of counter_1 is tied low. Yo of counter_1 is then s1 of counter_1 at weight 4, and it leaves the chain with Xo of counter_1 (weight 2) and Xo of counter_2 (weight 4).
- At the top, pp24 (weight 64) enters as Xi of counter_5 and as Zi of counter_4 on one net, so the full adder of counter_4 adds pp24, s1 of counter_5 and Q of counter_4. Yi and Zi of counter_5 are tied low, which makes S of counter_5 its own Q (weight 128) and C of counter_5 always 0. That pin is left open.

| counter | column | Xi | Yi | Zi | S to (weight) | C to (weight) |
|---|---|---|---|---|---|---|
| counter_1 | 1 | low | counter_2 Yo | counter_3 Xo | half_3 (8) | full_4 (16) |
| counter_2 | 2 | counter_3 Xo | counter_3 Yo | counter_4 Xo | full_4 (16) | full_5 (32) |
| counter_3 | 3 | counter_4 Xo | counter_4 Yo | counter_5 Xo | full_5 (32) | compressor_6 (64) |
| counter_4 | 4 | counter_5 Xo | counter_5 Yo | pp24 | compressor_6 (64) | full_7 (128) |
| counter_5 | 5 | pp24 | low | low | full_7 (128) | open, always 0 |

Five BPC51_X1 have 25 A-pin slots. The chain fills 20 of them and takes pp24 at the top, so 21 partial products enter the counters, and five slots are tied low in columns 1 to 3, where there are too few partial products. The 6_1 counter of the paper has a sixth slot of weight 1, which our five counters lack.

## Column table

CMP42_X1 serves in three ways. As a 4-2 compressor (compressor_C), X1+X2+X3+X4+CI = S + 2·(CA+CO). With X4 and CI tied low it is a full adder (full_C): CO is the majority of X1, X2 and X3 and CA is always 0. With X3, X4 and CI tied low it is a half adder (half_C), CO = X1 & X2. The CA of every full and half adder is left open.

| column | partial products and where they enter | other inputs | constants (tie) | outputs (weight) |
|---|---|---|---|---|
| 0 | pp00 is p0 | | | p0 = pp00 (1) |
| 1 | pp01, pp10 to counter_1 A1, A2 | | counter_1 A3 and A4 (tie_counter_1) | p1 = counter_1 Xo (2) |
| 2 | pp02 to counter_1 A5, pp11 and pp20 to counter_2 A1 and A2 | half_2: counter_1 Yo, counter_2 Xo | counter_1 Xi (tie_counter_1), counter_2 A3 and A4 (tie_counter_2), half_2 X3, X4 and CI (tie_half_2) | p2 = half_2 S (4) |
| 3 | pp03 to counter_2 A5, pp12, pp21 and pp30 to counter_3 A1 to A3 | half_3: counter_1 S, half_2 CO | counter_3 A4 (tie_counter_3), half_3 X3, X4 and CI (tie_half_3) | p3 = half_3 S (8) |
| 4 | pp04 to counter_3 A5, pp13, pp22, pp31 and pp40 to counter_4 A1 to A4 | full_4: counter_2 S, counter_1 C, half_3 CO | full_4 X4 and CI (tie_full_4) | p4 = full_4 S (16) |
| 5 | pp05 to counter_4 A5, pp14, pp23, pp32 and pp41 to counter_5 A1 to A4, pp50 to full_5 X1 | full_5: counter_3 S, counter_2 C | full_5 X4 and CI (tie_full_5) | p5 = full_5 S (32), q5 = full_4 CO (32) |
| 6 | pp15 to counter_5 A5, pp24 to counter_5 Xi and counter_4 Zi, pp33, pp42 and pp51 to compressor_6 X1 to X3 | compressor_6: counter_4 S on X4, counter_3 C on CI | | p6 = compressor_6 S (64), q6 = full_5 CO (64) |
| 7 | pp25, pp34, pp43, pp52 to compressor_7 X1 to X4 | compressor_7 CI: compressor_6 CO, full_7: compressor_7 S, counter_5 S, counter_4 C | counter_5 Yi and Zi (tie_counter_5), full_7 X4 and CI (tie_full_7) | p7 = full_7 S (128), q7 = compressor_6 CA (128) |
| 8 | pp35, pp44, pp53 to compressor_8 X1 to X3 | compressor_8: compressor_7 CA on X4, compressor_7 CO on CI | | p8 = compressor_8 S (256), q8 = full_7 CO (256) |
| 9 | pp45, pp54 to full_9 X1, X2 | full_9 X3: compressor_8 CO | full_9 X4 and CI (tie_full_9) | p9 = full_9 S (512), q9 = compressor_8 CA (512) |
| 10 | pp55 is p10 | | | p10 = pp55 (1024), q10 = full_9 CO (1024) |

A constant sits in the column of the pin's weight. Every constant is 0, so the block has no HV_TIEHI. Each cell with a constant input has its own HV_TIELO beside it, so no tie net crosses the block and a strike on one tie's output reaches one cell only.

half_2, half_3 and full_4 form the ripple-carry part of the low bits. Their carries run from column 2 to column 5, where the carry of full_4 becomes q5. The compressors of columns 6 to 8 pass CO into the CI of the next column, and CO of a CMP42_X1 does not depend on CI, so that carry does not ripple. The partial products go on X1 to X3 or X4, and the counter outputs, which arrive later, on X4, CI or a full adder after the compressor.

## Form reached

The paper's form is reached: p0 to p4 are single bits, columns 5 to 10 hold one p and one q each, and nothing reaches column 11. The summary line of `make mapping` gives the number of outputs in each column as `1 1 1 1 1 2 2 2 2 2 2`.

The paper reaches it with five counters and a ripple-carry part. With five BPC51_X1 we need nine CMP42_X1 besides. Two limits set that number:

- The top of the matrix is tight. A counter in column c puts S in column c+2 and C in column c+3. A loaded counter in column 8 would put S into column 10 beside C of the counter in column 7 and pp55, one bit too many, and one in column 9 would put S into column 11. The upper columns are therefore reduced by compressors and full adders whose carries stop at column 10 (compressor_6, compressor_7, full_7, compressor_8 and full_9).
- The chain takes 21 partial products and gives 12 bits, so the other cells must remove ten more bits to reach 17 outputs. A 4-2 compressor removes two bits, a full adder one and a half adder none, and the three compressors and four full adders remove exactly ten.

The chain stands at columns 1 to 5, with a partial product on Xi of the top counter. Other places of the chain were not compared in any committed run, and we have not proven nine CMP42_X1 to be the least. Even a chain with all 26 inputs in use removes only 14 bits, so the count of removed bits alone asks for at least three.

Without the ripple part (half_2, half_3 and full_4 and their three ties), columns 2 and 4 would end in two bits each and the block would need six CMP42_X1. That variant was not put through the proof.

## Cells

We count transistors as the datasheets do, a device with m = 2 as two. The number of M lines in `cells/NAME.cdl`, where such a device counts once, stands in parentheses.

| cell | use | count | transistors each (M lines) | total (M lines) |
|---|---|---|---|---|
| BPC51_X1 | counter chain, columns 1 to 5 | 5 | 106 (102) | 530 (510) |
| CMP42_X1 | three 4-2 compressors, four full adders, two half adders | 9 | 48 (48) | 432 (432) |
| HV_AND2_X1 | one partial product each | 36 | 6 (6) | 216 (216) |
| HV_BUF_X2 | one on each of the 12 operand bits, because each bit drives six AND gates | 12 | 6 (4) | 72 (48) |
| HV_TIELO | one beside each cell with a constant input | 10 | 3 (3) | 30 (30) |
| HV_TIEHI | not needed, no constant is 1 | 0 | 3 (3) | 0 |
| HV_INV_X1 | not needed | 0 | 2 (2) | 0 |
| whole multiplier | | 72 | | 1280 (1236) |

Four of the 102 M lines of BPC51_X1 (r0's devices, doubled for critical charge) and both output devices of HV_BUF_X2 have m = 2. CMP42_X1 has no device with m > 1.

Every cell of the mapping has its `cells/NAME.toml` today, and no cell of the later list is needed, so the block does not wait for another counter.

## Against the paper

The paper's text gives 78 transistors for the 5_1 counter and 96 for the 6_1 counter (section 4). For the 6x6 block (section 5) it says that the block is an array of five borrow parallel counters with a ripple-carry part for the low bits and that the (4,2)-(3,2) multiplier of section 3 uses slightly fewer transistors. It gives no transistor count for the whole block, and our copy holds neither its figures nor the contents of its Table 2. The text does not name the counter variant of the block either, so five counters stand for 390 transistors (5_1) or 480 (6_1) in the paper against our 530, and the paper has no figure for the AND gates, the ripple part or buffers to set against the rest. Section 5 also speaks of 17 outputs as 7 low bits and 10 high bits, and of a 6-bit and two 5-bit numbers, which do not agree with each other. We follow section 3.

## FA_X1

FA_X1, the 28-transistor static full adder of the core list, would be the better cell for the six CMP42_X1 used as full or half adders. It saves 20 transistors on each (120), and the four full adders would then need no tie (12). The multiplier would fall from 1280 to 1148 transistors, with the same counters and the same form. FA_X1 is not built yet, so the committed mapping uses CMP42_X1. Because the form is reached without it, FA_X1 does not have to move ahead of `bpm6x6`.

## Proof

`make mapping` runs `.venv/bin/python -m jigsaw.mapping block/bpm6x6_mapping.toml`. The proof holds every net as a vector of 4096 bits, one for each operand pair J*64 + K, and evaluates each cell's `[logic]` functions, parsed by `jigsaw/logic.py`, in an order in which every input is known. It refuses the mapping before the proof when:

- the file does not parse (tomllib's message gives the line and column) or a row is malformed,
- a cell has no `cells/NAME.toml` or no logic output, or a pin is not a signal pin of its cell,
- an input pin is not connected,
- a net is driven twice, used but never driven, or driven but neither used nor an output,
- the cells form a combinational loop,
- a partial product j_i & k_j is made by no HV_AND2_X1 or by two, or is read other than once (Xi of one counter and Zi of another on the same net count as one read, as pp24 does),
- an output weight is not a power of two.

The proof then fails at the first operand pair, in the order J*64 + K, whose weighted outputs differ from J*K, and prints both sums. The last run of `make mapping` printed:

```
bpm6x6_mapping.toml: 5 counters, 9 CMP42_X1, 36 AND gates, 10 ties, 12 buffers, 1280 transistors (1236 M lines, m counted once), outputs by column 1 1 1 1 1 2 2 2 2 2 2, weighted sum equals J*K over 4096 operand pairs
```

It took 0.2 s of wall time. `make test` runs it before the unit tests.

`tests/test_mapping.py` runs the checker on copies of the table. The planted fault `tests/faults/mapping_wrong_weight.patch` moves q5 one column up, and the proof must fail at J = 3, K = 11 with sums 65 and 33. A weight one column down, a missing AND gate, a partial product replaced by a constant, one read twice, one made twice, a garbled copy (`tests/cases/mapping/garbled.toml`, refused at its line 57) and each refusal above must fail as well.
