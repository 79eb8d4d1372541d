// 2-bit adder with carry in and out
module add2 (input [1:0] a, input [1:0] b, input carry_in, output [1:0] sum, output carry_out);
  assign {carry_out, sum} = a + b + carry_in;
endmodule
