// The gates that abc -g leaves, each as one cell of the library; a constant input makes the inverter and the
// narrower and-or-inverts.

module \$_NOT_ (input A, output Y);
  sg13g2_nand2b_2 _TECHMAP_REPLACE_ (.A_N(1'b0), .B(A), .Y(Y));
endmodule

module \$_ORNOT_ (input A, input B, output Y);
  sg13g2_nand2b_2 _TECHMAP_REPLACE_ (.A_N(A), .B(B), .Y(Y));
endmodule

module \$_NAND_ (input A, input B, output Y);
  sg13g2_a221oi_1 _TECHMAP_REPLACE_ (.A1(A), .A2(B), .B1(1'b0), .B2(1'b0), .C1(1'b0), .Y(Y));
endmodule

module \$_AOI3_ (input A, input B, input C, output Y);
  sg13g2_a221oi_1 _TECHMAP_REPLACE_ (.A1(A), .A2(B), .B1(1'b0), .B2(1'b0), .C1(C), .Y(Y));
endmodule

module \$_AOI4_ (input A, input B, input C, input D, output Y);
  sg13g2_a221oi_1 _TECHMAP_REPLACE_ (.A1(A), .A2(B), .B1(C), .B2(D), .C1(1'b0), .Y(Y));
endmodule

module \$_XNOR_ (input A, input B, output Y);
  sg13g2_xnor2_1 _TECHMAP_REPLACE_ (.A(A), .B(B), .Y(Y));
endmodule

module \$_MUX_ (input A, input B, input S, output Y);
  sg13g2_mux2_1 _TECHMAP_REPLACE_ (.A0(A), .A1(B), .S(S), .X(Y));
endmodule
