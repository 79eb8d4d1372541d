// Deliberate test bug: no binding for $_AOI3_, so those gates stay in the netlist unmapped
module \$_NOT_ (input A, output Y);
  sky130_fd_sc_hd__inv_8 _TECHMAP_REPLACE_ (.A(A), .Y(Y));
endmodule

// NAND2 is the three-input NAND with C tied high, because the library has no two-input NAND.
// Tied high rather than joined to B, so that each input switches alone as in its characterised arc.
module \$_NAND_ (input A, input B, output Y);
  sky130_fd_sc_hd__nand3_4 _TECHMAP_REPLACE_ (.A(A), .B(B), .C(1'b1), .Y(Y));
endmodule

module \$_XOR_ (input A, input B, output Y);
  sky130_fd_sc_hd__xor2_1 _TECHMAP_REPLACE_ (.A(A), .B(B), .X(Y));
endmodule

module \$_MUX_ (input A, input B, input S, output Y);
  sky130_fd_sc_hd__mux2_2 _TECHMAP_REPLACE_ (.A0(A), .A1(B), .S(S), .X(Y));
endmodule
