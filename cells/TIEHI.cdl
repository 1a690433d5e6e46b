* TIEHI: constant 1. MN0 holds X low, so MP0 pulls Y to VDD and no gate sits on a rail.
.SUBCKT TIEHI Y VDD VSS
*.PININFO Y:O VDD:B VSS:B
MN0 X X VSS VSS sg13_hv_nmos w=0.15u l=0.45u ng=1
MP0 Y X VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1
.ENDS
