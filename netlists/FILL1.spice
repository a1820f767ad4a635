* FILL1, written by ssvbb.netlist; do not edit
.subckt FILL1 VDD VSS
.ends FILL1
