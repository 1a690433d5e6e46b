* INV_SUPPLY_CASE: a stack that reaches the supply through a net spelled vss
.SUBCKT INV_SUPPLY_CASE A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A vss VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
MN1 vss B VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
MP0 Y A VDD VDD sg13_hv_pmos w=1.8u l=0.4u ng=1
MP1 Y B VDD VDD sg13_hv_pmos w=1.8u l=0.4u ng=1
.ENDS
