* INV2_ODN_X1: INV2_X1 and one open-drain NMOS; VSS now joins three NMOS, so the NMOS needs two strips
.SUBCKT INV2_ODN_X1 A B C Y1 Y2 Y3 VDD VSS
*.PININFO A:I B:I C:I Y1:O Y2:O Y3:O VDD:B VSS:B
MN0 Y1 A VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
MP0 Y1 A VDD VDD sg13_hv_pmos w=1.8u l=0.4u ng=1
MN1 Y2 B VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
MP1 Y2 B VDD VDD sg13_hv_pmos w=1.8u l=0.4u ng=1
MN2 Y3 C VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
.ENDS
