// FILL2, written by ssvbb.verilog from ssvbb_sg13g2_typ_1p20V_25C; do not edit
`timescale 1ns / 1ps
`celldefine
module FILL2 ();
endmodule
`endcelldefine
