* TAP, written by ssvbb.netlist; do not edit
.subckt TAP VDD VSS
.ends TAP
