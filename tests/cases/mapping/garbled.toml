instance = [
    # OPERAND BUFFERS
    { name = "buffer_j0", cell = "HV_BUF_X2", pins = { A = "j0", X = "j0_buf" } },
    { name = "buffer_j1", cell = "HV_BUF_X2", pins = { A = "j1", X = "j1_buf" } },
    { name = "buffer_j2", cell = "HV_BUF_X2", pins = { A = "j2", X = "j2_buf" } },
    { name = "buffer_j3", cell = "HV_BUF_X2", pins = { A = "j3", X = "j3_buf" } },
    { name = "buffer_j4", cell = "HV_BUF_X2", pins = { A = "j4", X = "j4_buf" } },
    { name = "buffer_j5", cell = "HV_BUF_X2", pins = { A = "j5", X = "j5_buf" } },
    { name = "buffer_k0", cell = "HV_BUF_X2", pins = { A = "k0", X = "k0_buf" } },
    { name = "buffer_k1", cell = "HV_BUF_X2", pins = { A = "k1", X = "k1_buf" } },
    { name = "buffer_k2", cell = "HV_BUF_X2", pins = { A = "k2", X = "k2_buf" } },
    { name = "buffer_k3", cell = "HV_BUF_X2", pins = { A = "k3", X = "k3_buf" } },
    { name = "buffer_k4", cell = "HV_BUF_X2", pins = { A = "k4", X = "k4_buf" } },
    { name = "buffer_k5", cell = "HV_BUF_X2", pins = { A = "k5", X = "k5_buf" } },

    # PARTIAL PRODUCTS
    { name = "and_00", cell = "HV_AND2_X1", pins = { A = "j0_buf", B = "k0_buf", X = "pp00" } },
    { name = "and_01", cell = "HV_AND2_X1", pins = { A = "j0_buf", B = "k1_buf", X = "pp01" } },
    { name = "and_02", cell = "HV_AND2_X1", pins = { A = "j0_buf", B = "k2_buf", X = "pp02" } },
    { name = "and_03", cell = "HV_AND2_X1", pins = { A = "j0_buf", B = "k3_buf", X = "pp03" } },
    { name = "and_04", cell = "HV_AND2_X1", pins = { A = "j0_buf", B = "k4_buf", X = "pp04" } },
    { name = "and_05", cell = "HV_AND2_X1", pins = { A = "j0_buf", B = "k5_buf", X = "pp05" } },
    { name = "and_10", cell = "HV_AND2_X1", pins = { A = "j1_buf", B = "k0_buf", X = "pp10" } },
    { name = "and_11", cell = "HV_AND2_X1", pins = { A = "j1_buf", B = "k1_buf", X = "pp11" } },
    { name = "and_12", cell = "HV_AND2_X1", pins = { A = "j1_buf", B = "k2_buf", X = "pp12" } },
    { name = "and_13", cell = "HV_AND2_X1", pins = { A = "j1_buf", B = "k3_buf", X = "pp13" } },
    { name = "and_14", cell = "HV_AND2_X1", pins = { A = "j1_buf", B = "k4_buf", X = "pp14" } },
    { name = "and_15", cell = "HV_AND2_X1", pins = { A = "j1_buf", B = "k5_buf", X = "pp15" } },
    { name = "and_20", cell = "HV_AND2_X1", pins = { A = "j2_buf", B = "k0_buf", X = "pp20" } },
    { name = "and_21", cell = "HV_AND2_X1", pins = { A = "j2_buf", B = "k1_buf", X = "pp21" } },
    { name = "and_22", cell = "HV_AND2_X1", pins = { A = "j2_buf", B = "k2_buf", X = "pp22" } },
    { name = "and_23", cell = "HV_AND2_X1", pins = { A = "j2_buf", B = "k3_buf", X = "pp23" } },
    { name = "and_24", cell = "HV_AND2_X1", pins = { A = "j2_buf", B = "k4_buf", X = "pp24" } },
    { name = "and_25", cell = "HV_AND2_X1", pins = { A = "j2_buf", B = "k5_buf", X = "pp25" } },
    { name = "and_30", cell = "HV_AND2_X1", pins = { A = "j3_buf", B = "k0_buf", X = "pp30" } },
    { name = "and_31", cell = "HV_AND2_X1", pins = { A = "j3_buf", B = "k1_buf", X = "pp31" } },
    { name = "and_32", cell = "HV_AND2_X1", pins = { A = "j3_buf", B = "k2_buf", X = "pp32" } },
    { name = "and_33", cell = "HV_AND2_X1", pins = { A = "j3_buf", B = "k3_buf", X = "pp33" } },
    { name = "and_34", cell = "HV_AND2_X1", pins = { A = "j3_buf", B = "k4_buf", X = "pp34" } },
    { name = "and_35", cell = "HV_AND2_X1", pins = { A = "j3_buf", B = "k5_buf", X = "pp35" } },
    { name = "and_40", cell = "HV_AND2_X1", pins = { A = "j4_buf", B = "k0_buf", X = "pp40" } },
    { name = "and_41", cell = "HV_AND2_X1", pins = { A = "j4_buf", B = "k1_buf", X = "pp41" } },
    { name = "and_42", cell = "HV_AND2_X1", pins = { A = "j4_buf", B = "k2_buf", X = "pp42" } },
    { name = "and_43", cell = "HV_AND2_X1", pins = { A = "j4_buf", B = "k3_buf", X = "pp43" } },
    { name = "and_44", cell = "HV_AND2_X1", pins = { A = "j4_buf", B = "k4_buf", X = "pp44" } },
    { name = "and_45", cell = "HV_AND2_X1", pins = { A = "j4_buf", B = "k5_buf", X = "pp45" } },
    { name = "and_50", cell = "HV_AND2_X1", pins = { A = "j5_buf", B = "k0_buf", X = "pp50" } },
    { name = "and_51", cell = "HV_AND2_X1", pins = { A = "j5_buf", B = "k1_buf", X = "pp51" } },
    { name = "and_52", cell = "HV_AND2_X1", pins = { A = "j5_buf", B = "k2_buf", X = "pp52" } },
    { name = "and_53", cell = "HV_AND2_X1", pins = { A = "j5_buf", B = "k3_buf", X = "pp53" } },
    { name = "and_54", cell = "HV_AND2_X1", pins = { A = "j5_buf", B = "k4_buf", X = "pp54" } },
    { name = "and_55", cell = "HV_AND2_X1", pins = { A = "j5_buf", B = "k5_buf", X = "pp55" } },

    # COUNTER CHAIN, COLUMNS 1 TO 5
    { name = "counter_1", cell = "BPC51_X1", pins = { A1 = "pp01", A2 = "pp10", A3 = "lo_counter_1", A4 = "lo_counter_1", A5 = "pp02", Xi = "lo_counter_1", Yi = "counter_2_yo", Zi = "counter_3_xo", Xo = "counter_1_xo", Yo = "counter_1_yo", S = "counter_1_s", C = "counter_1_c" } },
    { name = "counter_2", cell = "BPC51_X1", pins = { A1 = "pp11", A2 = "pp20", A3 = "lo_counter_2", A4 = "lo_counter_2", A5 = "pp03", Xi = "counter_3_xo", Yi = "counter_3_yo", Zi = "counter_4_xo", Xo = "counter_2_xo", Yo = "counter_2_yo", S = "counter_2_s", C = "counter_2_c" } },
    { name = "counter_3", cell = "BPC51_X1", pins = { A1 = "pp12", A2 = "pp21", A3 = "pp30" A4 = "lo_counter_3", A5 = "pp04", Xi = "counter_4_xo", Yi = "counter_4_yo", Zi = "counter_5_xo", Xo = "counter_3_xo", Yo = "counter_3_yo", S = "counter_3_s", C = "counter_3_c" } },
    { name = "counter_4", cell = "BPC51_X1", pins = { A1 = "pp13", A2 = "pp22", A3 = "pp31", A4 = "pp40", A5 = "pp05", Xi = "counter_5_xo", Yi = "counter_5_yo", Zi = "pp24", Xo = "counter_4_xo", Yo = "counter_4_yo", S = "counter_4_s", C = "counter_4_c" } },
    # pp24 of column 6 enters the top as Xi of counter_5 and Zi of counter_4; C of counter_5 is always 0 and left open
    { name = "counter_5", cell = "BPC51_X1", pins = { A1 = "pp14", A2 = "pp23", A3 = "pp32", A4 = "pp41", A5 = "pp15", Xi = "pp24", Yi = "lo_counter_5", Zi = "lo_counter_5", Xo = "counter_5_xo", Yo = "counter_5_yo", S = "counter_5_s" } },

    # RIPPLE PART, COLUMNS 2 TO 5
    { name = "half_2", cell = "CMP42_X1", pins = { X1 = "counter_1_yo", X2 = "counter_2_xo", X3 = "lo_half_2", X4 = "lo_half_2", CI = "lo_half_2", S = "half_2_s", CO = "half_2_co" } },
    { name = "half_3", cell = "CMP42_X1", pins = { X1 = "counter_1_s", X2 = "half_2_co", X3 = "lo_half_3", X4 = "lo_half_3", CI = "lo_half_3", S = "half_3_s", CO = "half_3_co" } },
    { name = "full_4", cell = "CMP42_X1", pins = { X1 = "counter_2_s", X2 = "counter_1_c", X3 = "half_3_co", X4 = "lo_full_4", CI = "lo_full_4", S = "full_4_s", CO = "full_4_co" } },
    { name = "full_5", cell = "CMP42_X1", pins = { X1 = "pp50", X2 = "counter_3_s", X3 = "counter_2_c", X4 = "lo_full_5", CI = "lo_full_5", S = "full_5_s", CO = "full_5_co" } },

    # COMPRESSORS AND FULL ADDERS, COLUMNS 6 TO 10
    { name = "compressor_6", cell = "CMP42_X1", pins = { X1 = "pp33", X2 = "pp42", X3 = "pp51", X4 = "counter_4_s", CI = "counter_3_c", S = "compressor_6_s", CA = "compressor_6_ca", CO = "compressor_6_co" } },
    { name = "compressor_7", cell = "CMP42_X1", pins = { X1 = "pp25", X2 = "pp34", X3 = "pp43", X4 = "pp52", CI = "compressor_6_co", S = "compressor_7_s", CA = "compressor_7_ca", CO = "compressor_7_co" } },
    { name = "full_7", cell = "CMP42_X1", pins = { X1 = "compressor_7_s", X2 = "counter_5_s", X3 = "counter_4_c", X4 = "lo_full_7", CI = "lo_full_7", S = "full_7_s", CO = "full_7_co" } },
    { name = "compressor_8", cell = "CMP42_X1", pins = { X1 = "pp35", X2 = "pp44", X3 = "pp53", X4 = "compressor_7_ca", CI = "compressor_7_co", S = "compressor_8_s", CA = "compressor_8_ca", CO = "compressor_8_co" } },
    { name = "full_9", cell = "CMP42_X1", pins = { X1 = "pp45", X2 = "pp54", X3 = "compressor_8_co", X4 = "lo_full_9", CI = "lo_full_9", S = "full_9_s", CO = "full_9_co" } },

    # TIES, ONE BESIDE EACH CELL WITH A CONSTANT INPUT
    { name = "tie_counter_1", cell = "HV_TIELO", pins = { LO = "lo_counter_1" } },
    { name = "tie_counter_2", cell = "HV_TIELO", pins = { LO = "lo_counter_2" } },
    { name = "tie_counter_3", cell = "HV_TIELO", pins = { LO = "lo_counter_3" } },
    { name = "tie_counter_5", cell = "HV_TIELO", pins = { LO = "lo_counter_5" } },
    { name = "tie_half_2", cell = "HV_TIELO", pins = { LO = "lo_half_2" } },
    { name = "tie_half_3", cell = "HV_TIELO", pins = { LO = "lo_half_3" } },
    { name = "tie_full_4", cell = "HV_TIELO", pins = { LO = "lo_full_4" } },
    { name = "tie_full_5", cell = "HV_TIELO", pins = { LO = "lo_full_5" } },
    { name = "tie_full_7", cell = "HV_TIELO", pins = { LO = "lo_full_7" } },
    { name = "tie_full_9", cell = "HV_TIELO", pins = { LO = "lo_full_9" } },
]

# OUTPUTS, J*K = P + Q*2^5 WITH q_i AT WEIGHT 2^i
[outputs]
p0 = { net = "pp00", weight = 1 }
p1 = { net = "counter_1_xo", weight = 2 }
p2 = { net = "half_2_s", weight = 4 }
p3 = { net = "half_3_s", weight = 8 }
p4 = { net = "full_4_s", weight = 16 }
p5 = { net = "full_5_s", weight = 32 }
p6 = { net = "compressor_6_s", weight = 64 }
p7 = { net = "full_7_s", weight = 128 }
p8 = { net = "compressor_8_s", weight = 256 }
p9 = { net = "full_9_s", weight = 512 }
p10 = { net = "pp55", weight = 1024 }
q5 = { net = "full_4_co", weight = 32 }
q6 = { net = "full_5_co", weight = 64 }
q7 = { net = "compressor_6_ca", weight = 128 }
q8 = { net = "full_7_co", weight = 256 }
q9 = { net = "compressor_8_ca", weight = 512 }
q10 = { net = "full_9_co", weight = 1024 }
