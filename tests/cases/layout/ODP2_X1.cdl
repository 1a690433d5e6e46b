* ODP2_X1: open-drain PMOS stack, whose output sits between two pin pads
.SUBCKT ODP2_X1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MP0 Y A X VDD sg13_hv_pmos w=0.64u l=0.4u ng=1
MP1 X B VDD VDD sg13_hv_pmos w=0.64u l=0.4u ng=1
.ENDS
