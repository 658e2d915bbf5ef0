// Written by verilog/gen.tcl; delays from eghv_typ_3p30V_25C.lib at the second slew and load index.
`timescale 1ns/1ps
`celldefine
module eg_fill_1 ();
endmodule
`endcelldefine
