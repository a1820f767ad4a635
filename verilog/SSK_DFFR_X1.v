// SSK_DFFR_X1, written by ssvbb.verilog from ssvbb_sg13g2_typ_1p20V_25C; do not edit
`timescale 1ns / 1ps
`celldefine
module SSK_DFFR_X1 (CLK, D, RB, S, SB, Q);
  input CLK;
  input D;
  input RB;
  input S;
  input SB;
  output Q;

  reg IQ;
  // timing checks only, kept out of the state so that the model stays synthesisable
  reg notifier;

  // x only where S and SB are both high
  always @(posedge CLK or negedge RB)
    if (~RB)
      IQ <= 1'b0;
    else
      IQ <= (S & SB) ? 1'bx : (D & SB) | (IQ & ~SB);
  assign Q = (S & SB) ? 1'bx : IQ;

  specify
    (posedge CLK => (Q : D)) = (0.9343, 0.9305);
    if (~S & SB) (negedge RB => (Q : 1'b0)) = (0.4829);
    if (S & ~SB) (negedge RB => (Q : 1'b0)) = (0.6607);
    // the larger of the rise and fall constraints, each at the middle of its table
    $setuphold(posedge CLK, D, 0.1275, 0.0075, notifier);
    $setuphold(posedge CLK, SB, 0.4863, -0.1925, notifier);
    $recrem(posedge RB, posedge CLK, -0.2988, 0.3000, notifier);
    $width(posedge CLK, 0.5490, 0, notifier);
    $width(negedge CLK, 0.5490, 0, notifier);
    $width(negedge RB, 0.5490, 0, notifier);
  endspecify
endmodule
`endcelldefine
