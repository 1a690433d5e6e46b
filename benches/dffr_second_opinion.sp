* olhv DFFR_X1 at tt, 3.3 V, 25 C: Liberty check of the pulse widths and the RN energy

.lib cornerMOShv.lib mos_tt
.include DFFR_X1.spice
.temp 25

.param vsupply = 3.3
* every edge takes ramp from 0 to 100 %, centred on the 50 % times that each run sets
.param ramp = 0.5n
.param d_start = 0
.param d_edge = 100n
.param clk_1 = 100n
.param clk_2 = 101n
.param clk_3 = 102n
.param clk_4 = 103n
.param rn_1 = 100n
.param rn_2 = 101n

VDD vdd 0 {vsupply}
VSS vss 0 0

* D steps once to VDD, CLK pulses twice from low, RN pulses once from high
VD d 0 pwl(0 {d_start} {d_edge - ramp/2} {d_start} {d_edge + ramp/2} {vsupply})
VCLK clk 0 pwl(0 0 {clk_1 - ramp/2} 0 {clk_1 + ramp/2} {vsupply} {clk_2 - ramp/2} {vsupply} {clk_2 + ramp/2} 0
+ {clk_3 - ramp/2} 0 {clk_3 + ramp/2} {vsupply} {clk_4 - ramp/2} {vsupply} {clk_4 + ramp/2} 0)
VRN rn 0 pwl(0 {vsupply} {rn_1 - ramp/2} {vsupply} {rn_1 + ramp/2} 0 {rn_2 - ramp/2} 0 {rn_2 + ramp/2} {vsupply})

XDUT d clk rn q vdd vss DFFR_X1
CQ q vss 0.02p

.control
set num_threads = 1
set rndseed = 1

* constants live in the const plot, which every later plot sees
let supply = 3.3
let fast = 0.025e-9 / 0.6
let step = 2.5e-12
let count = 17
let high_start = 0.225e-9
let low_start = 0.190e-9
let clear_start = 0.150e-9
let clear_high_start = 0.185e-9

* RN energy at 0.3 ns slew, CLK low: D high, then CLK rises, CLK falls, RN falls and RN rises,
* each edge starting 4.5 ns after the one before
alterparam ramp = 0.5n
alterparam d_start = 3.3
alterparam clk_1 = 0.35n
alterparam clk_2 = 4.85n
alterparam clk_3 = 102n
alterparam clk_4 = 103n
alterparam rn_1 = 9.35n
alterparam rn_2 = 13.85n
reset
tran 1p 18.2n 0 10p
* i(vdd) is negative while the source delivers charge
meas tran e0_fall_charge integ i(vdd) from=9.1n to=13.6n
meas tran e0_rise_charge integ i(vdd) from=13.6n to=18.1n
meas tran e0_set find v(q) at=9.1n
meas tran e0_cleared find v(q) at=13.6n
meas tran e0_held find v(q) at=18.1n
let rn_fall_energy_clk_low = -supply * e0_fall_charge * 1e12
let rn_rise_energy_clk_low = -supply * e0_rise_charge * 1e12
let good = (e0_set ge 0.99 * supply) & (abs(e0_cleared) le 0.01 * supply) & (abs(e0_held) le 0.01 * supply)
set energy_good = "$&good"
set rn_fall_energy_clk_low = "$&rn_fall_energy_clk_low"
set rn_rise_energy_clk_low = "$&rn_rise_energy_clk_low"
destroy all

* the same with CLK high while RN falls and rises
alterparam clk_2 = 101n
alterparam rn_1 = 4.85n
alterparam rn_2 = 9.35n
reset
tran 1p 13.7n 0 10p
meas tran e1_fall_charge integ i(vdd) from=4.6n to=9.1n
meas tran e1_rise_charge integ i(vdd) from=9.1n to=13.6n
meas tran e1_set find v(q) at=4.6n
meas tran e1_cleared find v(q) at=9.1n
meas tran e1_held find v(q) at=13.6n
let rn_fall_energy_clk_low = $rn_fall_energy_clk_low
let rn_rise_energy_clk_low = $rn_rise_energy_clk_low
let rn_fall_energy_clk_high = -supply * e1_fall_charge * 1e12
let rn_rise_energy_clk_high = -supply * e1_rise_charge * 1e12
let rn_fall_energy = rn_fall_energy_clk_low * (rn_fall_energy_clk_low ge rn_fall_energy_clk_high) + rn_fall_energy_clk_high * (rn_fall_energy_clk_high gt rn_fall_energy_clk_low)
let rn_rise_energy = rn_rise_energy_clk_low * (rn_rise_energy_clk_low ge rn_rise_energy_clk_high) + rn_rise_energy_clk_high * (rn_rise_energy_clk_high gt rn_rise_energy_clk_low)
let good = $energy_good & (e1_set ge 0.99 * supply) & (abs(e1_cleared) le 0.01 * supply) & (abs(e1_held) le 0.01 * supply)
if good
  print rn_fall_energy_clk_low rn_fall_energy_clk_high rn_fall_energy
  print rn_rise_energy_clk_low rn_rise_energy_clk_high rn_rise_energy
else
  echo "energy runs broken: Q was not set before RN fell, or did not clear and hold"
end
destroy all

* Pulse trials use 0.025 ns edges. CLK high: D = 0 stored by CLK at 1 ns, D rises at 3.2 ns and
* the pulse starts at 4 ns. Its 2 ns pulse, the top of the characteriser's bracket, gives the
* settled CLK to Q delay that the trials are judged against.
alterparam ramp = 0.0416667n
alterparam d_start = 0
alterparam d_edge = 3.2n
alterparam clk_1 = 1n
alterparam clk_2 = 2.5n
alterparam clk_3 = 4.0208333n
alterparam clk_4 = 6.0208333n
alterparam rn_1 = 100n
alterparam rn_2 = 101n
reset
tran 1p 10.2n 0 10p
meas tran ref_launch when v(clk)=1.65 rise=2
meas tran ref_arrive when v(q)=1.65 rise=1
let clk_q_ref = (ref_arrive - ref_launch) * 1e9
print clk_q_ref
set clk_q_ref = "$&clk_q_ref"
destroy all

* Sweep state is kept in shell variables, because a let after a tran writes into that tran's plot.
* A trial passes where Q was 0 when the pulse began, crosses half swing within 1.1 settled delays
* of the launching edge and lies within 1 % of VDD of its new level 4 ns after the pulse.
set broken = 0
set high_failed = -1
set index = 0
repeat $&count
  let width = high_start + $index * step
  let clk_4 = 4e-9 + fast / 2 + width
  alterparam clk_4 = $&clk_4
  reset
  let stop = 4e-9 + fast + width + 4e-9
  let span = stop + 0.1e-9
  tran 1p $&span 0 10p
  meas tran launch when v(clk)=1.65 rise=2
  let deadline = launch + 1.1e-9 * $clk_q_ref
  meas tran before find v(q) at=4n
  meas tran peak max v(q) from=$&launch to=$&deadline
  meas tran final find v(q) at=$&stop
  let pass = (peak ge 0.5 * supply) & (abs(final - supply) le 0.01 * supply)
  if before gt 0.1 * supply
    echo "CLK high trial $index broken: Q was not 0 before the pulse"
    set broken = 1
  end
  if pass eq 0
    set high_failed = $index
  end
  let picoseconds = width * 1e12
  echo "CLK high $&picoseconds ps: passes $&pass"
  let next = $index + 1
  set index = "$&next"
  destroy all
end

* CLK low: D = 0 stored at 1 ns, D rises at 2 ns, the pulse starts at 3 ns
alterparam d_edge = 2n
alterparam clk_2 = 3.0208333n
alterparam clk_4 = 103n
set low_failed = -1
set index = 0
repeat $&count
  let width = low_start + $index * step
  let clk_3 = 3e-9 + fast / 2 + width
  alterparam clk_3 = $&clk_3
  reset
  let stop = 3e-9 + fast + width + 4e-9
  let span = stop + 0.1e-9
  tran 1p $&span 0 10p
  meas tran launch when v(clk)=1.65 rise=2
  let deadline = launch + 1.1e-9 * $clk_q_ref
  meas tran before find v(q) at=3n
  meas tran peak max v(q) from=$&launch to=$&deadline
  meas tran final find v(q) at=$&stop
  let pass = (peak ge 0.5 * supply) & (abs(final - supply) le 0.01 * supply)
  if before gt 0.1 * supply
    echo "CLK low trial $index broken: Q was not 0 before the pulse"
    set broken = 1
  end
  if pass eq 0
    set low_failed = $index
  end
  let picoseconds = width * 1e12
  echo "CLK low $&picoseconds ps: passes $&pass"
  let next = $index + 1
  set index = "$&next"
  destroy all
end

* RN low with CLK low: D = 1 stored at 1 ns, CLK low from 2.5 ns, the pulse starts at 4 ns. Q must
* fall through half swing within 1.1 settled RN to Q delays of the same set-up and lie within 1 % of
* VDD of 0 at the end.
alterparam d_start = 3.3
alterparam d_edge = 100n
alterparam clk_2 = 2.5n
alterparam clk_3 = 102n
alterparam rn_1 = 4.0208333n
alterparam rn_2 = 6.0208333n
reset
tran 1p 10.2n 0 10p
meas tran ref_launch when v(rn)=1.65 fall=1
meas tran ref_arrive when v(q)=1.65 fall=1
let rn_q_ref = (ref_arrive - ref_launch) * 1e9
print rn_q_ref
set rn_q_ref = "$&rn_q_ref"
destroy all

set clear_failed = -1
set index = 0
repeat $&count
  let width = clear_start + $index * step
  let rn_2 = 4e-9 + fast / 2 + width
  alterparam rn_2 = $&rn_2
  reset
  let stop = 4e-9 + fast + width + 4e-9
  let span = stop + 0.1e-9
  tran 1p $&span 0 10p
  meas tran launch when v(rn)=1.65 fall=1
  let deadline = launch + 1.1e-9 * $rn_q_ref
  meas tran before find v(q) at=4n
  meas tran dip min v(q) from=$&launch to=$&deadline
  meas tran final find v(q) at=$&stop
  let pass = (dip le 0.5 * supply) & (abs(final) le 0.01 * supply)
  if before lt 0.9 * supply
    echo "RN low, CLK low trial $index broken: Q was not 1 before the pulse"
    set broken = 1
  end
  if pass eq 0
    set clear_failed = $index
  end
  let picoseconds = width * 1e12
  echo "RN low, CLK low $&picoseconds ps: passes $&pass"
  let next = $index + 1
  set index = "$&next"
  destroy all
end

* RN low with CLK high: the same, but CLK stays high from 1 ns. The master's transmission gate is
* closed, so MP8 alone pulls M high, and a short pulse leaves Q set.
alterparam clk_2 = 101n
alterparam rn_2 = 6.0208333n
reset
tran 1p 10.2n 0 10p
meas tran ref_launch when v(rn)=1.65 fall=1
meas tran ref_arrive when v(q)=1.65 fall=1
let rn_q_ref_clk_high = (ref_arrive - ref_launch) * 1e9
print rn_q_ref_clk_high
set rn_q_ref_clk_high = "$&rn_q_ref_clk_high"
destroy all

set clear_high_failed = -1
set index = 0
repeat $&count
  let width = clear_high_start + $index * step
  let rn_2 = 4e-9 + fast / 2 + width
  alterparam rn_2 = $&rn_2
  reset
  let stop = 4e-9 + fast + width + 4e-9
  let span = stop + 0.1e-9
  tran 1p $&span 0 10p
  meas tran launch when v(rn)=1.65 fall=1
  let deadline = launch + 1.1e-9 * $rn_q_ref_clk_high
  meas tran before find v(q) at=4n
  meas tran dip min v(q) from=$&launch to=$&deadline
  meas tran final find v(q) at=$&stop
  let pass = (dip le 0.5 * supply) & (abs(final) le 0.01 * supply)
  if before lt 0.9 * supply
    echo "RN low, CLK high trial $index broken: Q was not 1 before the pulse"
    set broken = 1
  end
  if pass eq 0
    set clear_high_failed = $index
  end
  let picoseconds = width * 1e12
  echo "RN low, CLK high $&picoseconds ps: passes $&pass"
  let next = $index + 1
  set index = "$&next"
  destroy all
end

* The figure is the least width that passes with every wider one. Without both a failure and a
* pass inside the sweep the boundary lies outside it, so the figure is left out.
if $broken eq 0
  if ($high_failed ge 0) & ($high_failed lt count - 1)
    let clk_min_pulse_width_high = (high_start + ($high_failed + 1) * step) * 1e9
    print clk_min_pulse_width_high
  else
    echo "CLK high: no boundary inside the sweep"
  end
  if ($low_failed ge 0) & ($low_failed lt count - 1)
    let clk_min_pulse_width_low = (low_start + ($low_failed + 1) * step) * 1e9
    print clk_min_pulse_width_low
  else
    echo "CLK low: no boundary inside the sweep"
  end
  let clear_low_found = ($clear_failed ge 0) & ($clear_failed lt count - 1)
  let clear_high_found = ($clear_high_failed ge 0) & ($clear_high_failed lt count - 1)
  if clear_low_found
    let rn_min_pulse_width_low_clk_low = (clear_start + ($clear_failed + 1) * step) * 1e9
    print rn_min_pulse_width_low_clk_low
  else
    echo "RN low, CLK low: no boundary inside the sweep"
  end
  if clear_high_found
    let rn_min_pulse_width_low_clk_high = (clear_high_start + ($clear_high_failed + 1) * step) * 1e9
    print rn_min_pulse_width_low_clk_high
  else
    echo "RN low, CLK high: no boundary inside the sweep"
  end
  * a clear pulse must work at either clock level, so the Liberty's figure is the larger
  if clear_low_found & clear_high_found
    let low_level = rn_min_pulse_width_low_clk_low
    let high_level = rn_min_pulse_width_low_clk_high
    let rn_min_pulse_width_low = low_level * (low_level ge high_level) + high_level * (high_level gt low_level)
    print rn_min_pulse_width_low
  end
end
quit
.endc

.end
