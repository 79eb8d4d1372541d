// Yosys internal gates onto the five characterised SG13G2 cells (SG13G2 has no full adder)
module \$_NOT_ (input A, output Y);
  sg13g2_inv_8 _TECHMAP_REPLACE_ (.A(A), .Y(Y));
endmodule

// NAND2 is the three-input NAND with C tied high, because the library has no two-input NAND.
// Tied high rather than joined to B, so that each input switches alone as in its characterised arc.
module \$_NAND_ (input A, input B, output Y);
  sg13g2_nand3_1 _TECHMAP_REPLACE_ (.A(A), .B(B), .C(1'b1), .Y(Y));
endmodule

module \$_XOR_ (input A, input B, output Y);
  sg13g2_xor2_1 _TECHMAP_REPLACE_ (.A(A), .B(B), .X(Y));
endmodule

module \$_MUX_ (input A, input B, input S, output Y);
  sg13g2_mux2_2 _TECHMAP_REPLACE_ (.A0(A), .A1(B), .S(S), .X(Y));
endmodule

module \$_AOI3_ (input A, input B, input C, output Y);
  sg13g2_a21oi_1 _TECHMAP_REPLACE_ (.A1(A), .A2(B), .B1(C), .Y(Y));
endmodule
