* TIELO: constant 0. MP0 holds X high, so MN0 pulls Y to VSS and no gate sits on a rail.
.SUBCKT TIELO Y VDD VSS
*.PININFO Y:O VDD:B VSS:B
MP0 X X VDD VDD sg13_hv_pmos w=0.15u l=0.4u ng=1
MN0 Y X VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
.ENDS
