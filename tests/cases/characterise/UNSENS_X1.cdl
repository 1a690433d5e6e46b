* UNSENS_X1: B loads a gate but the function never depends on it
.SUBCKT UNSENS_X1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
MP0 Y A VDD VDD sg13_hv_pmos w=1.8u l=0.4u ng=1
MN1 Y B VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
.ENDS
