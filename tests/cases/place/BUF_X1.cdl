* BUF_X1: two inverters in a chain, two stages that meet only at VSS and VDD
.SUBCKT BUF_X1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 X A VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
MP0 X A VDD VDD sg13_hv_pmos w=1.8u l=0.4u ng=1
MN1 Y X VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
MP1 Y X VDD VDD sg13_hv_pmos w=1.8u l=0.4u ng=1
.ENDS
