module fanout_1 (a, lo, y, x1_1, x1_2, x1_3);
  input a, lo;
  output y;
  output x1_1, x1_2, x1_3;

  sg13g2_a221oi_1 s1 (.A1(lo), .A2(lo), .B1(lo), .B2(lo), .C1(a), .Y(y));
  sg13g2_buf_8 b1_1 (.A(y), .X(x1_1));
  sg13g2_buf_8 b1_2 (.A(y), .X(x1_2));
  sg13g2_buf_8 b1_3 (.A(y), .X(x1_3));
endmodule

module fanout_2 (a, lo, y, x1_1, x1_2, x1_3, z1_1, z1_2, z1_3, x2_1, x2_2, x2_3);
  input a, lo;
  output y;
  output x1_1, x1_2, x1_3, z1_1, z1_2, z1_3, x2_1, x2_2, x2_3;
  wire n1;

  sg13g2_a221oi_1 s1 (.A1(lo), .A2(lo), .B1(lo), .B2(lo), .C1(a), .Y(n1));
  sg13g2_buf_8 b1_1 (.A(n1), .X(x1_1));
  sg13g2_buf_8 b1_2 (.A(n1), .X(x1_2));
  sg13g2_buf_8 b1_3 (.A(n1), .X(x1_3));
  sg13g2_nand2b_2 m1_1 (.A_N(lo), .B(n1), .Y(z1_1));
  sg13g2_nand2b_2 m1_2 (.A_N(lo), .B(n1), .Y(z1_2));
  sg13g2_nand2b_2 m1_3 (.A_N(lo), .B(n1), .Y(z1_3));

  sg13g2_a221oi_1 s2 (.A1(lo), .A2(lo), .B1(lo), .B2(lo), .C1(n1), .Y(y));
  sg13g2_buf_8 b2_1 (.A(y), .X(x2_1));
  sg13g2_buf_8 b2_2 (.A(y), .X(x2_2));
  sg13g2_buf_8 b2_3 (.A(y), .X(x2_3));
endmodule

module fanout_9 (a, lo, y, x1_1, x1_2, x1_3, z1_1, z1_2, z1_3, x2_1, x2_2, x2_3, z2_1, z2_2, z2_3, x3_1, x3_2,
    x3_3, z3_1, z3_2, z3_3, x4_1, x4_2, x4_3, z4_1, z4_2, z4_3, x5_1, x5_2, x5_3, z5_1, z5_2, z5_3, x6_1,
    x6_2, x6_3, z6_1, z6_2, z6_3, x7_1, x7_2, x7_3, z7_1, z7_2, z7_3, x8_1, x8_2, x8_3, z8_1, z8_2, z8_3,
    x9_1, x9_2, x9_3);
  input a, lo;
  output y;
  output x1_1, x1_2, x1_3, z1_1, z1_2, z1_3, x2_1, x2_2, x2_3, z2_1, z2_2, z2_3, x3_1, x3_2, x3_3, z3_1, z3_2,
    z3_3, x4_1, x4_2, x4_3, z4_1, z4_2, z4_3, x5_1, x5_2, x5_3, z5_1, z5_2, z5_3, x6_1, x6_2, x6_3, z6_1,
    z6_2, z6_3, x7_1, x7_2, x7_3, z7_1, z7_2, z7_3, x8_1, x8_2, x8_3, z8_1, z8_2, z8_3, x9_1, x9_2, x9_3;
  wire n1, n2, n3, n4, n5, n6, n7, n8;

  sg13g2_a221oi_1 s1 (.A1(lo), .A2(lo), .B1(lo), .B2(lo), .C1(a), .Y(n1));
  sg13g2_buf_8 b1_1 (.A(n1), .X(x1_1));
  sg13g2_buf_8 b1_2 (.A(n1), .X(x1_2));
  sg13g2_buf_8 b1_3 (.A(n1), .X(x1_3));
  sg13g2_nand2b_2 m1_1 (.A_N(lo), .B(n1), .Y(z1_1));
  sg13g2_nand2b_2 m1_2 (.A_N(lo), .B(n1), .Y(z1_2));
  sg13g2_nand2b_2 m1_3 (.A_N(lo), .B(n1), .Y(z1_3));

  sg13g2_a221oi_1 s2 (.A1(lo), .A2(lo), .B1(lo), .B2(lo), .C1(n1), .Y(n2));
  sg13g2_buf_8 b2_1 (.A(n2), .X(x2_1));
  sg13g2_buf_8 b2_2 (.A(n2), .X(x2_2));
  sg13g2_buf_8 b2_3 (.A(n2), .X(x2_3));
  sg13g2_nand2b_2 m2_1 (.A_N(lo), .B(n2), .Y(z2_1));
  sg13g2_nand2b_2 m2_2 (.A_N(lo), .B(n2), .Y(z2_2));
  sg13g2_nand2b_2 m2_3 (.A_N(lo), .B(n2), .Y(z2_3));

  sg13g2_a221oi_1 s3 (.A1(lo), .A2(lo), .B1(lo), .B2(lo), .C1(n2), .Y(n3));
  sg13g2_buf_8 b3_1 (.A(n3), .X(x3_1));
  sg13g2_buf_8 b3_2 (.A(n3), .X(x3_2));
  sg13g2_buf_8 b3_3 (.A(n3), .X(x3_3));
  sg13g2_nand2b_2 m3_1 (.A_N(lo), .B(n3), .Y(z3_1));
  sg13g2_nand2b_2 m3_2 (.A_N(lo), .B(n3), .Y(z3_2));
  sg13g2_nand2b_2 m3_3 (.A_N(lo), .B(n3), .Y(z3_3));

  sg13g2_a221oi_1 s4 (.A1(lo), .A2(lo), .B1(lo), .B2(lo), .C1(n3), .Y(n4));
  sg13g2_buf_8 b4_1 (.A(n4), .X(x4_1));
  sg13g2_buf_8 b4_2 (.A(n4), .X(x4_2));
  sg13g2_buf_8 b4_3 (.A(n4), .X(x4_3));
  sg13g2_nand2b_2 m4_1 (.A_N(lo), .B(n4), .Y(z4_1));
  sg13g2_nand2b_2 m4_2 (.A_N(lo), .B(n4), .Y(z4_2));
  sg13g2_nand2b_2 m4_3 (.A_N(lo), .B(n4), .Y(z4_3));

  sg13g2_a221oi_1 s5 (.A1(lo), .A2(lo), .B1(lo), .B2(lo), .C1(n4), .Y(n5));
  sg13g2_buf_8 b5_1 (.A(n5), .X(x5_1));
  sg13g2_buf_8 b5_2 (.A(n5), .X(x5_2));
  sg13g2_buf_8 b5_3 (.A(n5), .X(x5_3));
  sg13g2_nand2b_2 m5_1 (.A_N(lo), .B(n5), .Y(z5_1));
  sg13g2_nand2b_2 m5_2 (.A_N(lo), .B(n5), .Y(z5_2));
  sg13g2_nand2b_2 m5_3 (.A_N(lo), .B(n5), .Y(z5_3));

  sg13g2_a221oi_1 s6 (.A1(lo), .A2(lo), .B1(lo), .B2(lo), .C1(n5), .Y(n6));
  sg13g2_buf_8 b6_1 (.A(n6), .X(x6_1));
  sg13g2_buf_8 b6_2 (.A(n6), .X(x6_2));
  sg13g2_buf_8 b6_3 (.A(n6), .X(x6_3));
  sg13g2_nand2b_2 m6_1 (.A_N(lo), .B(n6), .Y(z6_1));
  sg13g2_nand2b_2 m6_2 (.A_N(lo), .B(n6), .Y(z6_2));
  sg13g2_nand2b_2 m6_3 (.A_N(lo), .B(n6), .Y(z6_3));

  sg13g2_a221oi_1 s7 (.A1(lo), .A2(lo), .B1(lo), .B2(lo), .C1(n6), .Y(n7));
  sg13g2_buf_8 b7_1 (.A(n7), .X(x7_1));
  sg13g2_buf_8 b7_2 (.A(n7), .X(x7_2));
  sg13g2_buf_8 b7_3 (.A(n7), .X(x7_3));
  sg13g2_nand2b_2 m7_1 (.A_N(lo), .B(n7), .Y(z7_1));
  sg13g2_nand2b_2 m7_2 (.A_N(lo), .B(n7), .Y(z7_2));
  sg13g2_nand2b_2 m7_3 (.A_N(lo), .B(n7), .Y(z7_3));

  sg13g2_a221oi_1 s8 (.A1(lo), .A2(lo), .B1(lo), .B2(lo), .C1(n7), .Y(n8));
  sg13g2_buf_8 b8_1 (.A(n8), .X(x8_1));
  sg13g2_buf_8 b8_2 (.A(n8), .X(x8_2));
  sg13g2_buf_8 b8_3 (.A(n8), .X(x8_3));
  sg13g2_nand2b_2 m8_1 (.A_N(lo), .B(n8), .Y(z8_1));
  sg13g2_nand2b_2 m8_2 (.A_N(lo), .B(n8), .Y(z8_2));
  sg13g2_nand2b_2 m8_3 (.A_N(lo), .B(n8), .Y(z8_3));

  sg13g2_a221oi_1 s9 (.A1(lo), .A2(lo), .B1(lo), .B2(lo), .C1(n8), .Y(y));
  sg13g2_buf_8 b9_1 (.A(y), .X(x9_1));
  sg13g2_buf_8 b9_2 (.A(y), .X(x9_2));
  sg13g2_buf_8 b9_3 (.A(y), .X(x9_3));
endmodule
