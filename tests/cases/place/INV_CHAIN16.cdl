* INV_CHAIN16: 16 inverters in series, each wider than the one before, so every stage has ends of its own
.SUBCKT INV_CHAIN16 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 X1 A VSS VSS sg13_hv_nmos w=0.16u l=0.45u ng=1
MP0 X1 A VDD VDD sg13_hv_pmos w=0.20u l=0.4u ng=1
MN1 X2 X1 VSS VSS sg13_hv_nmos w=0.25u l=0.45u ng=1
MP1 X2 X1 VDD VDD sg13_hv_pmos w=0.35u l=0.4u ng=1
MN2 X3 X2 VSS VSS sg13_hv_nmos w=0.35u l=0.45u ng=1
MP2 X3 X2 VDD VDD sg13_hv_pmos w=0.51u l=0.4u ng=1
MN3 X4 X3 VSS VSS sg13_hv_nmos w=0.44u l=0.45u ng=1
MP3 X4 X3 VDD VDD sg13_hv_pmos w=0.66u l=0.4u ng=1
MN4 X5 X4 VSS VSS sg13_hv_nmos w=0.53u l=0.45u ng=1
MP4 X5 X4 VDD VDD sg13_hv_pmos w=0.81u l=0.4u ng=1
MN5 X6 X5 VSS VSS sg13_hv_nmos w=0.63u l=0.45u ng=1
MP5 X6 X5 VDD VDD sg13_hv_pmos w=0.97u l=0.4u ng=1
MN6 X7 X6 VSS VSS sg13_hv_nmos w=0.72u l=0.45u ng=1
MP6 X7 X6 VDD VDD sg13_hv_pmos w=1.12u l=0.4u ng=1
MN7 X8 X7 VSS VSS sg13_hv_nmos w=0.81u l=0.45u ng=1
MP7 X8 X7 VDD VDD sg13_hv_pmos w=1.27u l=0.4u ng=1
MN8 X9 X8 VSS VSS sg13_hv_nmos w=0.91u l=0.45u ng=1
MP8 X9 X8 VDD VDD sg13_hv_pmos w=1.43u l=0.4u ng=1
MN9 X10 X9 VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1
MP9 X10 X9 VDD VDD sg13_hv_pmos w=1.58u l=0.4u ng=1
MN10 X11 X10 VSS VSS sg13_hv_nmos w=1.09u l=0.45u ng=1
MP10 X11 X10 VDD VDD sg13_hv_pmos w=1.73u l=0.4u ng=1
MN11 X12 X11 VSS VSS sg13_hv_nmos w=1.19u l=0.45u ng=1
MP11 X12 X11 VDD VDD sg13_hv_pmos w=1.89u l=0.4u ng=1
MN12 X13 X12 VSS VSS sg13_hv_nmos w=1.28u l=0.45u ng=1
MP12 X13 X12 VDD VDD sg13_hv_pmos w=2.04u l=0.4u ng=1
MN13 X14 X13 VSS VSS sg13_hv_nmos w=1.37u l=0.45u ng=1
MP13 X14 X13 VDD VDD sg13_hv_pmos w=2.19u l=0.4u ng=1
MN14 X15 X14 VSS VSS sg13_hv_nmos w=1.47u l=0.45u ng=1
MP14 X15 X14 VDD VDD sg13_hv_pmos w=2.35u l=0.4u ng=1
MN15 Y X15 VSS VSS sg13_hv_nmos w=1.56u l=0.45u ng=1
MP15 Y X15 VDD VDD sg13_hv_pmos w=2.50u l=0.4u ng=1
.ENDS
