* INV_FINGER_AT_RULE: an NMOS finger exactly at Act_a, which is legal
.SUBCKT INV_FINGER_AT_RULE A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_hv_nmos w=0.15u l=0.45u ng=1
MP0 Y A VDD VDD sg13_hv_pmos w=1.8u l=0.4u ng=1
.ENDS
