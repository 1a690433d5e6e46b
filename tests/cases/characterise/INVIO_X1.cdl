* INVIO_X1: an inverter whose output is marked bidirectional
.SUBCKT INVIO_X1 A Z VDD VSS
*.PININFO A:I Z:B VDD:B VSS:B
MN0 Z A VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
MP0 Z A VDD VDD sg13_hv_pmos w=1.8u l=0.4u ng=1
.ENDS
