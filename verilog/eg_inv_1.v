// Written by verilog/gen.tcl; delays from eghv_typ_3p30V_25C.lib at the second slew and load index.
`timescale 1ns/1ps
`celldefine
module eg_inv_1 (A, Y);
  input A;
  output Y;
  assign Y = ~A;
  specify
    (A => Y) = (0.110872, 0.110036);
  endspecify
endmodule
`endcelldefine
