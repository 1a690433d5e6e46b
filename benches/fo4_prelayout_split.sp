* olhv INV_X1 FO4 delay and input capacitance, pre_layout and parasitic splits at tt, 3.3 V, 25 C

.lib cornerMOShv.lib mos_tt
.include INV_X1.spice

.param vsupply = 3.3
.param variant = 1

.option temp = 25 tnom = 25

* schematic, as in cells/INV_X1.cdl
.subckt INV_SCH a y vdd vss
XMN y a vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XMP y a vdd vdd sg13_hv_pmos w=1.8u l=0.4u ng=1
.ends

.subckt INV_SCH_PL0 a y vdd vss
XMN y a vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 pre_layout=0
XMP y a vdd vdd sg13_hv_pmos w=1.8u l=0.4u ng=1 pre_layout=0
.ends

.subckt INV_SCH_PL0N a y vdd vss
XMN y a vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 pre_layout=0
XMP y a vdd vdd sg13_hv_pmos w=1.8u l=0.4u ng=1
.ends

.subckt INV_SCH_PL0P a y vdd vss
XMN y a vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XMP y a vdd vdd sg13_hv_pmos w=1.8u l=0.4u ng=1 pre_layout=0
.ends

* variants with the extracted device and wiring values
* The device and Cw values are copied from build/extracted/INV_X1.spice and must be
* copied again when the INV_X1 layout changes.
.subckt INV_SCH_JUNC a y vdd vss
XMN y a vss vss sg13_hv_nmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.45u
XMP y a vdd vdd sg13_hv_pmos ad=0.657p pd=4.33u as=0.657p ps=4.33u w=1.8u l=0.4u
.ends

.subckt INV_EXT_NOCW a y vdd vss
XMN y a vss vss sg13_hv_nmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.45u pre_layout=0
XMP y a vdd vdd sg13_hv_pmos ad=0.657p pd=4.33u as=0.657p ps=4.33u w=1.8u l=0.4u pre_layout=0
.ends

.subckt INV_EXT_PL1 a y vdd vss
XMN y a vss vss sg13_hv_nmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.45u pre_layout=1
XMP y a vdd vdd sg13_hv_pmos ad=0.657p pd=4.33u as=0.657p ps=4.33u w=1.8u l=0.4u pre_layout=1
Cw0 a vdd 5.181e-17
Cw1 a vdd 1.9409e-16
Cw2 a vss 3.544e-17
Cw3 a vss 3.7825e-16
Cw4 a y 2.0183e-16
Cw5 vdd vss 4.29e-18
Cw6 vdd vss 5.5e-18
Cw7 vdd vss 1.716e-16
Cw8 vdd y 3.007e-17
Cw9 vdd y 3.934e-17
Cw10 vss y 7.185e-17
Cw11 vss y 2.4542e-16
.ends

* variant selection
* Every inverter of the bench is the same variant. alterparam and reset re-read the deck,
* so the .if below is evaluated again for each variant.
.subckt INV a y vdd vss
.if (variant == 1)
Xinv a y vdd vss INV_SCH
.elseif (variant == 2)
Xinv a y vdd vss INV_SCH_PL0
.elseif (variant == 3)
Xinv a y vdd vss INV_X1
.elseif (variant == 4)
Xinv a y vdd vss INV_EXT_PL1
.elseif (variant == 5)
Xinv a y vdd vss INV_EXT_NOCW
.elseif (variant == 6)
Xinv a y vdd vss INV_SCH_JUNC
.elseif (variant == 7)
Xinv a y vdd vss INV_SCH_PL0N
.else
Xinv a y vdd vss INV_SCH_PL0P
.endif
.ends

VDD vdd 0 {vsupply}
VSS vss 0 0

* input edge, shaped as in inv_sizing.sp
VIN src 0 pulse(0 {vsupply} 1n 50p 50p 3.95n 8n)
Xshape src mid vdd vss INV
Xshape_l1 mid nc1 vdd vss INV
Xshape_l2 mid nc2 vdd vss INV
Xshape_l3 mid nc3 vdd vss INV
Xdrv mid in vdd vss INV
Xdrv_l1 in nc4 vdd vss INV
Xdrv_l2 in nc5 vdd vss INV
Xdrv_l3 in nc6 vdd vss INV

* device under test and its fanout of four
Xdut in out vdd vss INV
Xload1 out l1 vdd vss INV
Xload2 out l2 vdd vss INV
Xload3 out l3 vdd vss INV
Xload4 out l4 vdd vss INV

* input capacitance
* One inverter with 10 fF load is driven by a 100 ps ramp, and the charge of each edge
* is taken from VCIN. The charge includes the Miller share of the gate-drain capacitance.
VCIN cin_src 0 pulse(0 {vsupply} 1n 100p 100p 3.9n 8n)
Xcin cin_src cin_out vdd vss INV
CCIN cin_out 0 10f

* the 10 ps limit is the tmax field of .tran
.tran 1p 10n 0 10p

.control
set num_threads = 1
set rndseed = 1
set names = ( sch sch_pl0 ext ext_pl1 ext_nocw sch_junc sch_pl0n sch_pl0p )

foreach index 1 2 3 4 5 6 7 8
  alterparam variant = $index
  reset
  run
  meas tran tphl trig v(in) val=1.65 rise=1 targ v(out) val=1.65 fall=1
  meas tran tplh trig v(in) val=1.65 fall=1 targ v(out) val=1.65 rise=1
  meas tran qrise integ i(vcin) from=0.9n to=4.9n
  meas tran qfall integ i(vcin) from=4.9n to=8.9n
  let tp = (tplh + tphl) / 2
  let cin_rise = abs(qrise) / 3.3
  let cin_fall = abs(qfall) / 3.3
  echo variant $index $names[$index]
  print tplh tphl tp cin_rise cin_fall
  destroy all
end

quit
.endc

.end
