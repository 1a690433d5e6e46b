* INV_CHAIN12: 12 inverters in series, each wider than the one before, so every stage has ends of its own
.SUBCKT INV_CHAIN12 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 X1 A VSS VSS sg13_hv_nmos w=0.16u l=0.45u ng=1
MP0 X1 A VDD VDD sg13_hv_pmos w=0.20u l=0.4u ng=1
MN1 X2 X1 VSS VSS sg13_hv_nmos w=0.29u l=0.45u ng=1
MP1 X2 X1 VDD VDD sg13_hv_pmos w=0.41u l=0.4u ng=1
MN2 X3 X2 VSS VSS sg13_hv_nmos w=0.41u l=0.45u ng=1
MP2 X3 X2 VDD VDD sg13_hv_pmos w=0.62u l=0.4u ng=1
MN3 X4 X3 VSS VSS sg13_hv_nmos w=0.54u l=0.45u ng=1
MP3 X4 X3 VDD VDD sg13_hv_pmos w=0.83u l=0.4u ng=1
MN4 X5 X4 VSS VSS sg13_hv_nmos w=0.67u l=0.45u ng=1
MP4 X5 X4 VDD VDD sg13_hv_pmos w=1.04u l=0.4u ng=1
MN5 X6 X5 VSS VSS sg13_hv_nmos w=0.80u l=0.45u ng=1
MP5 X6 X5 VDD VDD sg13_hv_pmos w=1.25u l=0.4u ng=1
MN6 X7 X6 VSS VSS sg13_hv_nmos w=0.92u l=0.45u ng=1
MP6 X7 X6 VDD VDD sg13_hv_pmos w=1.45u l=0.4u ng=1
MN7 X8 X7 VSS VSS sg13_hv_nmos w=1.05u l=0.45u ng=1
MP7 X8 X7 VDD VDD sg13_hv_pmos w=1.66u l=0.4u ng=1
MN8 X9 X8 VSS VSS sg13_hv_nmos w=1.18u l=0.45u ng=1
MP8 X9 X8 VDD VDD sg13_hv_pmos w=1.87u l=0.4u ng=1
MN9 X10 X9 VSS VSS sg13_hv_nmos w=1.31u l=0.45u ng=1
MP9 X10 X9 VDD VDD sg13_hv_pmos w=2.08u l=0.4u ng=1
MN10 X11 X10 VSS VSS sg13_hv_nmos w=1.43u l=0.45u ng=1
MP10 X11 X10 VDD VDD sg13_hv_pmos w=2.29u l=0.4u ng=1
MN11 Y X11 VSS VSS sg13_hv_nmos w=1.56u l=0.45u ng=1
MP11 Y X11 VDD VDD sg13_hv_pmos w=2.50u l=0.4u ng=1
.ENDS
