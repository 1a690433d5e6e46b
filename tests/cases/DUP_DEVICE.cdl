* DUP_DEVICE: two instances called MN0 and mn0, the same name to SPICE
.SUBCKT DUP_DEVICE A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A X VSS sg13_hv_nmos w=1.2u l=0.45u ng=1
mn0 X A VSS VSS sg13_hv_nmos w=1.2u l=0.45u ng=1
MP0 Y A VDD VDD sg13_hv_pmos w=1.8u l=0.4u ng=1
.ENDS
