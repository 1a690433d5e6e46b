* ODN_X1: open-drain pull-down whose output is one NMOS drain, between the pin rows
.SUBCKT ODN_X1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
.ENDS
