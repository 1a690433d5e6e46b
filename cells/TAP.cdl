* TAP: NWell and substrate ties, no logic
.SUBCKT TAP VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
