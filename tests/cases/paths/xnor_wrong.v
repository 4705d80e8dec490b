module proof (a, b, y);
  input a, b;
  output y;
  // a nand2b_2 with A_N low inverts B, so y follows b alone
  sg13g2_nand2b_2 u1 (.A_N(1'b0), .B(b), .Y(y));
endmodule
