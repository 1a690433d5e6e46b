* DUAL_N0200_N0640_P0300_P0295: two inverters sharing VSS and VDD, with unequal and narrow fingers either side of the shared nodes
.SUBCKT DUAL_N0200_N0640_P0300_P0295 A B Y1 Y2 VDD VSS
*.PININFO A:I B:I Y1:O Y2:O VDD:B VSS:B
MN0 Y1 A VSS VSS sg13_hv_nmos w=0.2u l=0.45u ng=1
MN1 Y2 B VSS VSS sg13_hv_nmos w=0.64u l=0.45u ng=1
MP0 Y1 A VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1
MP1 Y2 B VDD VDD sg13_hv_pmos w=0.295u l=0.4u ng=1
.ENDS
