* INVBUF_X1, the schematic with pre_layout=1 written out, standing in for an extracted netlist
.subckt INVBUF_X1 A Y Z VDD VSS
X0 Y A VSS VSS sg13_hv_nmos w=0.6u l=0.45u pre_layout=1
X1 Y A VDD VDD sg13_hv_pmos w=1.8u l=0.4u pre_layout=1
X2 Z Y VSS VSS sg13_hv_nmos w=0.6u l=0.45u pre_layout=1
X3 Z Y VDD VDD sg13_hv_pmos w=1.8u l=0.4u pre_layout=1
.ends INVBUF_X1
