* olhv DOMCARRY_X1 draft, A falls during evaluation, tt, 3.3 V, 25 C

.lib cornerMOShv.lib mos_tt
.param vsupply = 3.3
.temp 25

VDD vdd 0 {vsupply}

* clock and inputs
* The run starts inside evaluation, so the operating point at 0 ns is the
* evaluated state with A = B = 1 and C = 0 (X low, Y high).
VCLK clk 0 pulse({vsupply} 0 10n 100p 100p 9.9n 20n)
VA a 0 pwl(0 {vsupply} 1n {vsupply} 1.1n 0)
VB b 0 {vsupply}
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

.tran 1p 14n 0 10p

.control
set num_threads = 1
set rndseed = 1
run
meas tran y_at_5ns find v(y) at=5n
meas tran y_at_9p9ns find v(y) at=9.9n
meas tran x_at_9p9ns find v(x) at=9.9n
meas tran y_at_12ns find v(y) at=12n
print y_at_5ns y_at_9p9ns x_at_9p9ns y_at_12ns
quit
.endc

.end
