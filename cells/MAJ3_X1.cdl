* MAJ3_X1: majority of three, drive X1. A mirror carry gives CN = !MAJ(A, B, C), then an inverter.
.SUBCKT MAJ3_X1 A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
MN0 X1 A VSS VSS sg13_hv_nmos w=1.2u l=0.45u ng=1
MN1 X1 B VSS VSS sg13_hv_nmos w=1.2u l=0.45u ng=1
MN2 CN C X1 VSS sg13_hv_nmos w=1.2u l=0.45u ng=1
MN3 X2 A VSS VSS sg13_hv_nmos w=1.2u l=0.45u ng=1
MN4 CN B X2 VSS sg13_hv_nmos w=1.2u l=0.45u ng=1
MP0 X3 A VDD VDD sg13_hv_pmos w=2.54u l=0.4u ng=1
MP1 X3 B VDD VDD sg13_hv_pmos w=2.54u l=0.4u ng=1
MP2 CN C X3 VDD sg13_hv_pmos w=2.54u l=0.4u ng=1
MP3 X4 A VDD VDD sg13_hv_pmos w=2.54u l=0.4u ng=1
MP4 CN B X4 VDD sg13_hv_pmos w=2.54u l=0.4u ng=1
MN5 Y CN VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
MP5 Y CN VDD VDD sg13_hv_pmos w=1.8u l=0.4u ng=1
.ENDS
