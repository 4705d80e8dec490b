module gates (a, b, c, d, s, y_not, y_ornot, y_nand, y_aoi3, y_aoi4, y_xnor, y_mux);
  input a, b, c, d, s;
  output y_not, y_ornot, y_nand, y_aoi3, y_aoi4, y_xnor, y_mux;
  assign y_not = ~a;
  assign y_ornot = a | ~b;
  assign y_nand = ~(a & b);
  assign y_aoi3 = ~((a & b) | c);
  assign y_aoi4 = ~((a & b) | (c & d));
  assign y_xnor = ~(a ^ b);
  assign y_mux = s ? b : a;
endmodule
