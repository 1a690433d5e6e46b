* TAP_STAGGER: TAP and a TAP of the row above, mirrored about the shared VDD rail and one site to the right
.SUBCKT TAP_STAGGER VDD VSS
*.PININFO VDD:B VSS:B
X0 VDD VSS TAP
X1 VDD VSS TAP
.ENDS
