* ODN2_X1: open-drain NMOS stack, whose output column ends just inside the nearest pin pad
.SUBCKT ODN2_X1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A X VSS sg13_hv_nmos w=0.64u l=0.45u ng=1
MN1 X B VSS VSS sg13_hv_nmos w=0.64u l=0.45u ng=1
.ENDS
