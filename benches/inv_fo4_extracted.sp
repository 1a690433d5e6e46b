* olhv INV_X1 after extraction, FO4 inverter at tt, 3.3 V, 25 C

.lib cornerMOShv.lib mos_tt
.include INV_X1.spice

.param vsupply = 3.3
.option temp = 25 tnom = 25

VDD vdd 0 {vsupply}
VSS vss 0 0

* input edge, shaped as in inv_sizing.sp
VIN src 0 pulse(0 {vsupply} 1n 50p 50p 3.95n 8n)
Xshape src mid vdd vss INV_X1
Xshape_l1 mid nc1 vdd vss INV_X1
Xshape_l2 mid nc2 vdd vss INV_X1
Xshape_l3 mid nc3 vdd vss INV_X1
Xdrv mid in vdd vss INV_X1
Xdrv_l1 in nc4 vdd vss INV_X1
Xdrv_l2 in nc5 vdd vss INV_X1
Xdrv_l3 in nc6 vdd vss INV_X1

* device under test and its fanout of four
Xdut in out vdd vss INV_X1
Xload1 out l1 vdd vss INV_X1
Xload2 out l2 vdd vss INV_X1
Xload3 out l3 vdd vss INV_X1
Xload4 out l4 vdd vss INV_X1

* the 10 ps limit is the tmax field of .tran
.tran 1p 10n 0 10p

.control
set num_threads = 1
set rndseed = 1
run
meas tran tphl trig v(in) val=1.65 rise=1 targ v(out) val=1.65 fall=1
meas tran tplh trig v(in) val=1.65 fall=1 targ v(out) val=1.65 rise=1
let tp = (tplh + tphl) / 2
print tplh tphl tp
quit
.endc

.end
