* INV_UNKNOWN_DEVICE: a thin-oxide NMOS in a thick-oxide cell
.SUBCKT INV_UNKNOWN_DEVICE A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
MP0 Y A VDD VDD sg13_hv_pmos w=1.8u l=0.4u ng=1
.ENDS
