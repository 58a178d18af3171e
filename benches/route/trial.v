module trial (d_t, d_f, y_t, y_f);
  input [16:0] d_t;
  input [16:0] d_f;
  output y_t;
  output y_f;

  wire s0_0_t, s0_0_f, s0_1_t, s0_1_f, s0_2_t, s0_2_f, s0_3_t, s0_3_f;
  wire s0_4_t, s0_4_f, s0_5_t, s0_5_f, s0_6_t, s0_6_f, s0_7_t, s0_7_f;
  wire s1_0_t, s1_0_f, s1_1_t, s1_1_f, s1_2_t, s1_2_f, s1_3_t, s1_3_f;
  wire s2_0_t, s2_0_f, s2_1_t, s2_1_f;
  wire s3_0_t, s3_0_f;

  // leaves
  wddl_and2_1 and0_0 (
    .A_T(d_t[0]), .A_F(d_f[0]),
    .B_T(d_t[1]), .B_F(d_f[1]),
    .X_T(s0_0_t), .X_F(s0_0_f)
  );
  wddl_and2_1 and0_1 (
    .A_T(d_t[2]), .A_F(d_f[2]),
    .B_T(d_t[3]), .B_F(d_f[3]),
    .X_T(s0_1_t), .X_F(s0_1_f)
  );
  wddl_and2_1 and0_2 (
    .A_T(d_t[4]), .A_F(d_f[4]),
    .B_T(d_t[5]), .B_F(d_f[5]),
    .X_T(s0_2_t), .X_F(s0_2_f)
  );
  wddl_and2_1 and0_3 (
    .A_T(d_t[6]), .A_F(d_f[6]),
    .B_T(d_t[7]), .B_F(d_f[7]),
    .X_T(s0_3_t), .X_F(s0_3_f)
  );
  wddl_and2_1 and0_4 (
    .A_T(d_t[8]), .A_F(d_f[8]),
    .B_T(d_t[9]), .B_F(d_f[9]),
    .X_T(s0_4_t), .X_F(s0_4_f)
  );
  wddl_and2_1 and0_5 (
    .A_T(d_t[10]), .A_F(d_f[10]),
    .B_T(d_t[11]), .B_F(d_f[11]),
    .X_T(s0_5_t), .X_F(s0_5_f)
  );
  wddl_and2_1 and0_6 (
    .A_T(d_t[12]), .A_F(d_f[12]),
    .B_T(d_t[13]), .B_F(d_f[13]),
    .X_T(s0_6_t), .X_F(s0_6_f)
  );
  wddl_and2_1 and0_7 (
    .A_T(d_t[14]), .A_F(d_f[14]),
    .B_T(d_t[15]), .B_F(d_f[15]),
    .X_T(s0_7_t), .X_F(s0_7_f)
  );

  // second level
  wddl_and2_1 and1_0 (
    .A_T(s0_0_t), .A_F(s0_0_f),
    .B_T(s0_1_t), .B_F(s0_1_f),
    .X_T(s1_0_t), .X_F(s1_0_f)
  );
  wddl_and2_1 and1_1 (
    .A_T(s0_2_t), .A_F(s0_2_f),
    .B_T(s0_3_t), .B_F(s0_3_f),
    .X_T(s1_1_t), .X_F(s1_1_f)
  );
  wddl_and2_1 and1_2 (
    .A_T(s0_4_t), .A_F(s0_4_f),
    .B_T(s0_5_t), .B_F(s0_5_f),
    .X_T(s1_2_t), .X_F(s1_2_f)
  );
  wddl_and2_1 and1_3 (
    .A_T(s0_6_t), .A_F(s0_6_f),
    .B_T(s0_7_t), .B_F(s0_7_f),
    .X_T(s1_3_t), .X_F(s1_3_f)
  );

  // third level
  wddl_and2_1 and2_0 (
    .A_T(s1_0_t), .A_F(s1_0_f),
    .B_T(s1_1_t), .B_F(s1_1_f),
    .X_T(s2_0_t), .X_F(s2_0_f)
  );
  wddl_and2_1 and2_1 (
    .A_T(s1_2_t), .A_F(s1_2_f),
    .B_T(s1_3_t), .B_F(s1_3_f),
    .X_T(s2_1_t), .X_F(s2_1_f)
  );

  // root
  wddl_and2_1 and3_0 (
    .A_T(s2_0_t), .A_F(s2_0_f),
    .B_T(s2_1_t), .B_F(s2_1_f),
    .X_T(s3_0_t), .X_F(s3_0_f)
  );

  // enable
  wddl_and2_1 and4_0 (
    .A_T(s3_0_t), .A_F(s3_0_f),
    .B_T(d_t[16]), .B_F(d_f[16]),
    .X_T(y_t), .X_F(y_f)
  );
endmodule
