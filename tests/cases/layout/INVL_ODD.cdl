* INVL_ODD: gate lengths of an odd number of grid steps, over narrow fingers
.SUBCKT INVL_ODD A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_hv_nmos w=0.15u l=0.455u ng=1
MP0 Y A VDD VDD sg13_hv_pmos w=0.295u l=0.405u ng=1
.ENDS
