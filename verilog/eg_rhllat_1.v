// Written by verilog/gen.tcl; delays from eghv_typ_3p30V_25C.lib at the second slew and load index, timing checks at the second clock and data slew index.
`timescale 1ns/1ps
`celldefine
module eg_rhllat_1 (D, CLK, Q);
  input D;
  input CLK;
  output Q;
  reg stored;
  always @(CLK or D)
    if (!CLK) stored <= D;
  assign Q = stored;
  specify
    (D => Q) = (0.344781, 0.432082);
    (negedge CLK => (Q +: D)) = (0.185591, 0.412209);
    $setup(D, posedge CLK, 2.01142);
    // hold_rising rise_constraint of D from CLK at (1, 1) is -0.0208529. IEEE 1364 allows no negative $hold limit, so 0 is written.
    $hold(posedge CLK, D, 0);
    $width(negedge CLK, 2.00232);
  endspecify
endmodule
`endcelldefine
