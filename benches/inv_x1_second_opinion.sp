* olhv INV_X1 at tt, 3.3 V, 25 C: Liberty check at 0.3 ns input slew and 0.02 pF load

.lib cornerMOShv.lib mos_tt
.include INV_X1.spice
.temp 25

.param vsupply = 3.3
* 20 to 80 % input slew; the straight ramp runs 0 to 100 % in slew / 0.6
.param slew = 0.3n
.param ramp = {slew / 0.6}
.param cload = 0.02p

VDD vdd 0 {vsupply}
VSS vss 0 0

* input rises at 1 ns and falls at 6 ns
VIN a 0 pulse(0 {vsupply} 1n {ramp} {ramp} {5n - ramp} 20n)
Xdut a y vdd vss INV_X1
Cload y 0 {cload}

* leakage, one copy of the cell for each input state, each on its own supply
VDD_LOW vdd_low 0 {vsupply}
VA_LOW a_low 0 0
Xleak_low a_low y_low vdd_low vss INV_X1
VDD_HIGH vdd_high 0 {vsupply}
VA_HIGH a_high 0 {vsupply}
Xleak_high a_high y_high vdd_high vss INV_X1

.control
set num_threads = 1
set rndseed = 1

* 10 ps largest step
tran 1p 12n 0 10p

* delays at 50 % and transitions from 20 to 80 % of 3.3 V
meas tran tphl trig v(a) val=1.65 rise=1 targ v(y) val=1.65 fall=1
meas tran tplh trig v(a) val=1.65 fall=1 targ v(y) val=1.65 rise=1
meas tran tfall trig v(y) val=2.64 fall=1 targ v(y) val=0.66 fall=1
meas tran trise trig v(y) val=0.66 rise=1 targ v(y) val=2.64 rise=1

* charge from the input source over each whole edge; i(vin) is negative while VIN delivers charge
meas tran qin_rise integ i(vin) from=1n to=6n
meas tran qin_fall integ i(vin) from=6n to=11n

let cell_fall = tphl * 1e9
let cell_rise = tplh * 1e9
let fall_transition = tfall * 1e9
let rise_transition = trise * 1e9
let rise_capacitance = -qin_rise / 3.3 * 1e12
let fall_capacitance = qin_fall / 3.3 * 1e12
print cell_fall cell_rise fall_transition rise_transition rise_capacitance fall_capacitance

op
let leakage_not_a = -i(vdd_low) * v(vdd_low) * 1e12
let leakage_a = -i(vdd_high) * v(vdd_high) * 1e12
print leakage_not_a leakage_a
quit
.endc

.end
