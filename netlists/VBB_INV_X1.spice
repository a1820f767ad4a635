* VBB_INV_X1, written by ssvbb.netlist; do not edit
.subckt VBB_INV_X1 A S SB Y VDD VSS
XMP1 XP A VDD VDD sg13_lv_pmos w=0.56u l=0.13u ng=1 m=1
XMP2 Y A XP XP sg13_lv_pmos w=0.56u l=0.13u ng=1 m=1
XMPS Y S XP VDD sg13_lv_pmos w=0.56u l=0.13u ng=1 m=1
XMN2 Y A XN VSS sg13_lv_nmos w=0.37u l=0.13u ng=1 m=1
XMNS Y SB XN VSS sg13_lv_nmos w=0.37u l=0.13u ng=1 m=1
XMN1 XN A VSS VSS sg13_lv_nmos w=0.37u l=0.13u ng=1 m=1
.ends VBB_INV_X1
