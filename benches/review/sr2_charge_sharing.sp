* olhv DOMCARRY_X1 draft, charge sharing with the node below C

* corner: tt as written, ss is mos_ss with vsupply 3.0 and .temp 125,
* ff is mos_ff with vsupply 3.6 and .temp -40
.lib cornerMOShv.lib mos_tt
.param vsupply = 3.3
.temp 25

.subckt domcarry a b c clk y vdd vss
XMPRE x clk vdd vdd sg13_hv_pmos w=1.00u l=0.40u ng=1
XMFOOT foot clk vss vss sg13_hv_nmos w=1.30u l=0.45u ng=1
XMA1 x a series_ab vss sg13_hv_nmos w=1.00u l=0.45u ng=1
XMB1 series_ab b foot vss sg13_hv_nmos w=1.00u l=0.45u ng=1
XMC x c below_c vss sg13_hv_nmos w=1.00u l=0.45u ng=1
XMA2 below_c a foot vss sg13_hv_nmos w=1.00u l=0.45u ng=1
XMB2 below_c b foot vss sg13_hv_nmos w=1.00u l=0.45u ng=1
XMNY y x vss vss sg13_hv_nmos w=0.60u l=0.45u ng=1
XMPY y x vdd vdd sg13_hv_pmos w=1.80u l=0.40u ng=1
.ends

VDD vdd 0 {vsupply}

* clock and inputs
* Cycle 1 evaluates from 0 to 10 ns with A = B = 1, C = 0, and A and B fall
* with CLK. Cycle 2 evaluates from 20 to 30 ns with A = B = 0.
VCLK clk 0 pulse({vsupply} 0 10n 100p 100p 9.9n 20n)
VAB ab 0 pwl(0 {vsupply} 10n {vsupply} 10.1n 0)
VCLATE clate 0 pwl(0 0 20.2n 0 20.3n {vsupply})
VCEARLY cearly 0 pwl(0 0 15n 0 15.1n {vsupply})

* C rising in evaluation, and C set during precharge
Xlate ab ab clate clk ylate vdd 0 domcarry
Xearly ab ab cearly clk yearly vdd 0 domcarry
CLATE ylate 0 10f
CEARLY yearly 0 10f

.tran 1p 30n 0 10p

.control
set num_threads = 1
set rndseed = 1
run
meas tran below_c_late find v(xlate.below_c) at=19.9n
meas tran x_min_late min v(xlate.x) from=20n to=30n
meas tran y_max_late max v(ylate) from=20n to=30n
meas tran below_c_early find v(xearly.below_c) at=19.9n
meas tran x_min_early min v(xearly.x) from=20n to=30n
meas tran y_max_early max v(yearly) from=20n to=30n
print below_c_late x_min_late y_max_late
print below_c_early x_min_early y_max_early
quit
.endc

.end
