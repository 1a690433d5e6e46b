* TIELO_R: tie-low whose PMOS holds its own gate X high and whose NMOS on X drives Y; no shared diffusion
.SUBCKT TIELO_R Y VDD VSS
*.PININFO Y:O VDD:B VSS:B
MP0 X X VDD VDD sg13_hv_pmos w=1.8u l=0.4u ng=1
MN0 Y X VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
.ENDS
