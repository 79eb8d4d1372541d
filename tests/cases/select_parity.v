// 4-bit 2:1 selector and the parity of both words
module select_parity (input [3:0] a, input [3:0] b, input select, output [3:0] chosen, output parity);
  assign chosen = select ? b : a;
  assign parity = ^{a, b};
endmodule
