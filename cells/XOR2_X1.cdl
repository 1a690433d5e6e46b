* XOR2_X1: exclusive OR, drive X1. A NOR2 makes the inner node N1, then Y = !(A B + N1).
.SUBCKT XOR2_X1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 N1 A VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
MN1 N1 B VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
MP0 P1 A VDD VDD sg13_hv_pmos w=2.54u l=0.4u ng=1
MP1 N1 B P1 VDD sg13_hv_pmos w=2.54u l=0.4u ng=1
MN2 Y A N2 VSS sg13_hv_nmos w=1.2u l=0.45u ng=1
MN3 N2 B VSS VSS sg13_hv_nmos w=1.2u l=0.45u ng=1
MN4 Y N1 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
MP2 P2 A VDD VDD sg13_hv_pmos w=2.54u l=0.4u ng=1
MP3 P2 B VDD VDD sg13_hv_pmos w=2.54u l=0.4u ng=1
MP4 Y N1 P2 VDD sg13_hv_pmos w=2.54u l=0.4u ng=1
.ENDS
