* INV_GATE_ON_VSS: a pseudo-NMOS inverter whose PMOS gate sits on VSS, so its gate contact is routed to the VSS rail
.SUBCKT INV_GATE_ON_VSS A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
MP0 Y VSS VDD VDD sg13_hv_pmos w=1.8u l=0.4u ng=1
.ENDS
