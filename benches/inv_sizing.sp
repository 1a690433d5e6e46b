* olhv INV_X1 sizing, FO4 inverter at tt, 3.3 V, 25 C

.lib cornerMOShv.lib mos_tt

.param vsupply = 3.3
.param wn = 0.60u
.param wp = 1.80u

.option temp = 25 tnom = 25

.subckt inv a y vdd vss
XMN y a vss vss sg13_hv_nmos w={wn} l=0.45u ng=1
XMP y a vdd vdd sg13_hv_pmos w={wp} l=0.40u ng=1
.ends

VDD vdd 0 {vsupply}
VSS vss 0 0

* input edge
* Two FO4 stages shape the ideal pulse into a realistic slew at the DUT input.
VIN src 0 pulse(0 {vsupply} 1n 50p 50p 3.95n 8n)
Xshape src mid vdd vss inv
Xshape_l1 mid nc1 vdd vss inv
Xshape_l2 mid nc2 vdd vss inv
Xshape_l3 mid nc3 vdd vss inv
Xdrv mid in vdd vss inv
Xdrv_l1 in nc4 vdd vss inv
Xdrv_l2 in nc5 vdd vss inv
Xdrv_l3 in nc6 vdd vss inv

* device under test
Xdut in out vdd vss inv

* fanout of four
Xload1 out l1 vdd vss inv
Xload2 out l2 vdd vss inv
Xload3 out l3 vdd vss inv
Xload4 out l4 vdd vss inv

* ngspice has no max-step option, so the 10 ps limit is the tmax field of .tran
.tran 1p 10n 0 10p

.control
set num_threads = 1
set rndseed = 1

foreach wn_value 0.60e-6 0.75e-6 0.90e-6
  foreach wp_value 1.20e-6 1.40e-6 1.60e-6 1.80e-6 1.96e-6
    alterparam wn = $wn_value
    alterparam wp = $wp_value
    reset
    run
    meas tran tphl trig v(in) val=1.65 rise=1 targ v(out) val=1.65 fall=1
    meas tran tplh trig v(in) val=1.65 fall=1 targ v(out) val=1.65 rise=1
    let wn = $wn_value
    let wp = $wp_value
    let tp = (tplh + tphl) / 2
    print wn wp tplh tphl tp
    destroy all
  end
end

quit
.endc

.end
