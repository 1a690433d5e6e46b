* INVL_P0500: a PMOS gate longer than the NMOS one, over a full PMOS row
.SUBCKT INVL_P0500 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
MP0 Y A VDD VDD sg13_hv_pmos w=2.54u l=0.5u ng=1
.ENDS
