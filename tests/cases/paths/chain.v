module paths (a, b, c, y);
  input a, b, c;
  output y;
  wire n1, n2;
  sg13g2_xnor2_1 u1 (.A(a), .B(b), .Y(n1));
  sg13g2_nand2b_2 u2 (.A_N(n1), .B(c), .Y(n2));
  sg13g2_buf_8 u3 (.A(n2), .X(y));
endmodule
