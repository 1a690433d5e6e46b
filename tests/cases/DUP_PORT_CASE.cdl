* DUP_PORT_CASE: A and a, which signoff takes for one port
.SUBCKT DUP_PORT_CASE A a Y VDD VSS
*.PININFO A:I a:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
MP0 Y a VDD VDD sg13_hv_pmos w=1.8u l=0.4u ng=1
.ENDS
