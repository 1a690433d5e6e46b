* DUAL_N0150_N1560_P2540_P0150: two inverters sharing VSS and VDD, with unequal and narrow fingers either side of the shared nodes
.SUBCKT DUAL_N0150_N1560_P2540_P0150 A B Y1 Y2 VDD VSS
*.PININFO A:I B:I Y1:O Y2:O VDD:B VSS:B
MN0 Y1 A VSS VSS sg13_hv_nmos w=0.15u l=0.45u ng=1
MN1 Y2 B VSS VSS sg13_hv_nmos w=1.56u l=0.45u ng=1
MP0 Y1 A VDD VDD sg13_hv_pmos w=2.54u l=0.4u ng=1
MP1 Y2 B VDD VDD sg13_hv_pmos w=0.15u l=0.4u ng=1
.ENDS
