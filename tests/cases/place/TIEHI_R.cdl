* TIEHI_R: tie-high whose NMOS holds its own gate X low and whose PMOS on X drives Y; no shared diffusion
.SUBCKT TIEHI_R Y VDD VSS
*.PININFO Y:O VDD:B VSS:B
MN0 X X VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
MP0 Y X VDD VDD sg13_hv_pmos w=1.8u l=0.4u ng=1
.ENDS
