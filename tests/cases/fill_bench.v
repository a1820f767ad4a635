`timescale 1ns / 1ps
module bench;
  FILL1 one ();
  FILL2 two ();

  initial begin
    #1 $display("fillers placed");
    $finish;
  end
endmodule
