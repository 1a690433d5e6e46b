* INV_GATE_ON_VDD: a ratioed inverter whose NMOS gate sits on VDD, so its gate contact is routed to the VDD rail
.SUBCKT INV_GATE_ON_VDD A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y VDD VSS VSS sg13_hv_nmos w=1.3u l=0.45u ng=1
MP0 Y A VDD VDD sg13_hv_pmos w=1.8u l=0.4u ng=1
.ENDS
