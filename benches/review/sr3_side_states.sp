* olhv MAJ3_X1 draft, A to Y under both side states, ff, 3.6 V, -40 C

.lib cornerMOShv.lib mos_ff
.param vsupply = 3.6
.temp -40

.subckt maj3 a b c y vdd vss
* mirror carry, carry_n = !MAJ(A, B, C)
XMNA1 carry_n a series_n vss sg13_hv_nmos w=1.20u l=0.45u ng=1
XMNB1 series_n b vss vss sg13_hv_nmos w=1.20u l=0.45u ng=1
XMNC carry_n c below_c vss sg13_hv_nmos w=1.20u l=0.45u ng=1
XMNA2 below_c a vss vss sg13_hv_nmos w=1.20u l=0.45u ng=1
XMNB2 below_c b vss vss sg13_hv_nmos w=1.20u l=0.45u ng=1
XMPA1 carry_n a series_p vdd sg13_hv_pmos w=1.96u l=0.40u ng=1
XMPB1 series_p b vdd vdd sg13_hv_pmos w=1.96u l=0.40u ng=1
XMPC carry_n c above_c vdd sg13_hv_pmos w=1.96u l=0.40u ng=1
XMPA2 above_c a vdd vdd sg13_hv_pmos w=1.96u l=0.40u ng=1
XMPB2 above_c b vdd vdd sg13_hv_pmos w=1.96u l=0.40u ng=1

* output inverter
XMNY y carry_n vss vss sg13_hv_nmos w=0.60u l=0.45u ng=1
XMPY y carry_n vdd vdd sg13_hv_pmos w=1.80u l=0.40u ng=1
.ends

VDD vdd 0 {vsupply}
VA a 0 pulse(0 {vsupply} 1n 100p 100p 1.9n 6n)
VHIGH high 0 {vsupply}

* side states B = 1, C = 0 and B = 0, C = 1
Xb1c0 a high 0 yb1c0 vdd 0 maj3
Xb0c1 a 0 high yb0c1 vdd 0 maj3
CB1C0 yb1c0 0 10f
CB0C1 yb0c1 0 10f

.tran 1p 5n 0 10p

.control
set num_threads = 1
set rndseed = 1
run
meas tran rise_b1_c0 trig v(a) val=1.8 rise=1 targ v(yb1c0) val=1.8 rise=1
meas tran fall_b1_c0 trig v(a) val=1.8 fall=1 targ v(yb1c0) val=1.8 fall=1
meas tran rise_b0_c1 trig v(a) val=1.8 rise=1 targ v(yb0c1) val=1.8 rise=1
meas tran fall_b0_c1 trig v(a) val=1.8 fall=1 targ v(yb0c1) val=1.8 fall=1
print rise_b1_c0 fall_b1_c0
print rise_b0_c1 fall_b0_c1
quit
.endc

.end
