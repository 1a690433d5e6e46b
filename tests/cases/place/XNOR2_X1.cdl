* XNOR2_X1: the dual of XOR2_X1, a NAND2 whose output N1 feeds an OAI21; the NMOS graph forces one break
.SUBCKT XNOR2_X1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 N1 A X1 VSS sg13_hv_nmos w=1.2u l=0.45u ng=1
MN1 X1 B VSS VSS sg13_hv_nmos w=1.2u l=0.45u ng=1
MP0 N1 A VDD VDD sg13_hv_pmos w=1.8u l=0.4u ng=1
MP1 N1 B VDD VDD sg13_hv_pmos w=1.8u l=0.4u ng=1
MN2 Y N1 N2 VSS sg13_hv_nmos w=1.2u l=0.45u ng=1
MN3 N2 A VSS VSS sg13_hv_nmos w=1.2u l=0.45u ng=1
MN4 N2 B VSS VSS sg13_hv_nmos w=1.2u l=0.45u ng=1
MP2 Y A P2 VDD sg13_hv_pmos w=2.54u l=0.4u ng=1
MP3 P2 B VDD VDD sg13_hv_pmos w=2.54u l=0.4u ng=1
MP4 Y N1 VDD VDD sg13_hv_pmos w=1.8u l=0.4u ng=1
.ENDS
