* olhv DOMCARRY_X1 draft, dynamic node leakage with CLK stopped high

* corner: tt as written, ss is mos_ss with vsupply 3.0 and .temp 125,
* ff is mos_ff with vsupply 3.6 and .temp -40, ff hot is mos_ff, 3.6 and 125
.lib cornerMOShv.lib mos_tt
.param vsupply = 3.3
.temp 25

VDD vdd 0 {vsupply}

* precharge until 5 ns, then CLK stays high
VCLK clk 0 pwl(0 0 5n 0 5.1n {vsupply})
VA a 0 0
VB b 0 0
VC c 0 0

* precharge and foot
XMPRE x clk vdd vdd sg13_hv_pmos w=1.00u l=0.40u ng=1
XMFOOT foot clk 0 0 sg13_hv_nmos w=1.30u l=0.45u ng=1

* evaluate network, mirror-carry form
XMA1 x a series_ab 0 sg13_hv_nmos w=1.00u l=0.45u ng=1
XMB1 series_ab b foot 0 sg13_hv_nmos w=1.00u l=0.45u ng=1
XMC x c below_c 0 sg13_hv_nmos w=1.00u l=0.45u ng=1
XMA2 below_c a foot 0 sg13_hv_nmos w=1.00u l=0.45u ng=1
XMB2 below_c b foot 0 sg13_hv_nmos w=1.00u l=0.45u ng=1

* output inverter and load
XMNY y x 0 0 sg13_hv_nmos w=0.60u l=0.45u ng=1
XMPY y x vdd vdd sg13_hv_pmos w=1.80u l=0.40u ng=1
CY y 0 10f

* X settles only after seconds at the cold corners, so the window is 100 s
* and the step limit is relaxed to 10 ms (at least 10,000 steps).
.tran 1n 100 0 10m

.control
set num_threads = 1
set rndseed = 1
run
let y_limit = 0.1 * v(vdd)[0]
let t_y10 = -1
meas tran t_y10 when v(y)=$&y_limit rise=1
meas tran x_after_edge find v(x) at=10n
meas tran x_10ms find v(x) at=10m
meas tran x_1s find v(x) at=1
meas tran x_end find v(x) at=100
meas tran y_end find v(y) at=100
if t_y10 < 0
  echo "t_y10 = none within 100 s"
else
  print t_y10
end
print x_after_edge x_10ms x_1s x_end y_end
quit
.endc

.end
