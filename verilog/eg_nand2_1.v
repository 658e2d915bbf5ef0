// Written by verilog/gen.tcl; delays from eghv_typ_3p30V_25C.lib at the second slew and load index.
`timescale 1ns/1ps
`celldefine
module eg_nand2_1 (A, B, Y);
  input A;
  input B;
  output Y;
  assign Y = ~(A & B);
  specify
    (A => Y) = (0.13093, 0.0920226);
    (B => Y) = (0.120439, 0.0993456);
  endspecify
endmodule
`endcelldefine
