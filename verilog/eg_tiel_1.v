// Written by verilog/gen.tcl; delays from eghv_typ_3p30V_25C.lib at the second slew and load index.
`timescale 1ns/1ps
`celldefine
module eg_tiel_1 (L_LO);
  output L_LO;
  assign L_LO = 1'b0;
endmodule
`endcelldefine
