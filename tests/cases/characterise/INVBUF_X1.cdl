* INVBUF_X1: two outputs of one input, Y = !A and Z = A, for the characteriser's tests
.SUBCKT INVBUF_X1 A Y Z VDD VSS
*.PININFO A:I Y:O Z:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
MP0 Y A VDD VDD sg13_hv_pmos w=1.8u l=0.4u ng=1
MN1 Z Y VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
MP1 Z Y VDD VDD sg13_hv_pmos w=1.8u l=0.4u ng=1
.ENDS
