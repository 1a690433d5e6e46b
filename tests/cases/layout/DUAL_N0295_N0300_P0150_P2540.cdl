* DUAL_N0295_N0300_P0150_P2540: two inverters sharing VSS and VDD, whose inputs compete for the free Metal2 tracks
.SUBCKT DUAL_N0295_N0300_P0150_P2540 A B Y1 Y2 VDD VSS
*.PININFO A:I B:I Y1:O Y2:O VDD:B VSS:B
MN0 Y1 A VSS VSS sg13_hv_nmos w=0.295u l=0.45u ng=1
MN1 Y2 B VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
MP0 Y1 A VDD VDD sg13_hv_pmos w=0.15u l=0.4u ng=1
MP1 Y2 B VDD VDD sg13_hv_pmos w=2.54u l=0.4u ng=1
.ENDS
