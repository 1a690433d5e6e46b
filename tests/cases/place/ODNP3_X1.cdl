* ODNP3_X1: open-drain pull-down YN on A or B and pull-up YP on A or C; A's two devices share no diffusion
.SUBCKT ODNP3_X1 A B C YN YP VDD VSS
*.PININFO A:I B:I C:I YN:O YP:O VDD:B VSS:B
MN0 YN A VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
MN1 YN B VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
MP0 YP A VDD VDD sg13_hv_pmos w=1.8u l=0.4u ng=1
MP1 YP C VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
.ENDS
