* FILL2, written by ssvbb.netlist; do not edit
.subckt FILL2 VDD VSS
.ends FILL2
