* DOMOR2_X1: domino OR2 with a keeper; A, B and the keeper have no partner of the other type
.SUBCKT DOMOR2_X1 A B CLK Y VDD VSS
*.PININFO A:I B:I CLK:I Y:O VDD:B VSS:B
MP0 D CLK VDD VDD sg13_hv_pmos w=1.0u l=0.4u ng=1
MN0 D A X VSS sg13_hv_nmos w=1.2u l=0.45u ng=1
MN1 D B X VSS sg13_hv_nmos w=1.2u l=0.45u ng=1
MN2 X CLK VSS VSS sg13_hv_nmos w=1.2u l=0.45u ng=1
MP1 D Y VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1
MN3 Y D VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
MP2 Y D VDD VDD sg13_hv_pmos w=1.8u l=0.4u ng=1
.ENDS
