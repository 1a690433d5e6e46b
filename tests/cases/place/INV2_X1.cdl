* INV2_X1: two inverters on one pair of rails; VSS joins two NMOS, so one strip of each type serves
.SUBCKT INV2_X1 A B Y1 Y2 VDD VSS
*.PININFO A:I B:I Y1:O Y2:O VDD:B VSS:B
MN0 Y1 A VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
MP0 Y1 A VDD VDD sg13_hv_pmos w=1.8u l=0.4u ng=1
MN1 Y2 B VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
MP1 Y2 B VDD VDD sg13_hv_pmos w=1.8u l=0.4u ng=1
.ENDS
