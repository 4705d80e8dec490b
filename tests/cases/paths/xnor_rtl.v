module proof (a, b, y);
  input a, b;
  output y;
  assign y = ~(a ^ b);
endmodule
