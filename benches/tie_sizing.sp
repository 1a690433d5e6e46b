* olhv TIEHI and TIELO sizing at tt, 3.3 V, 25 C

.lib cornerMOShv.lib mos_tt

.param vsupply = 3.3
* holder: the diode-connected device on X; out: the device on X that drives Y
.param wh = 0.15u
.param wo = 0.15u
* DC load on Y
.param iload = 10u

.option temp = 25 tnom = 25
.option noinit

.subckt tiehi y vdd vss
XMN0 x x vss vss sg13_hv_nmos w={wh} l=0.45u ng=1
XMP0 y x vdd vdd sg13_hv_pmos w={wo} l=0.40u ng=1
.ends

.subckt tielo y vdd vss
XMP0 x x vdd vdd sg13_hv_pmos w={wh} l=0.40u ng=1
XMN0 y x vss vss sg13_hv_nmos w={wo} l=0.45u ng=1
.ends

* cells/MAJ3_X1.cdl
.subckt maj3 a b c y vdd vss
XMN0 x1 a vss vss sg13_hv_nmos w=1.2u l=0.45u ng=1
XMN1 x1 b vss vss sg13_hv_nmos w=1.2u l=0.45u ng=1
XMN2 cn c x1 vss sg13_hv_nmos w=1.2u l=0.45u ng=1
XMN3 x2 a vss vss sg13_hv_nmos w=1.2u l=0.45u ng=1
XMN4 cn b x2 vss sg13_hv_nmos w=1.2u l=0.45u ng=1
XMP0 x3 a vdd vdd sg13_hv_pmos w=2.54u l=0.4u ng=1
XMP1 x3 b vdd vdd sg13_hv_pmos w=2.54u l=0.4u ng=1
XMP2 cn c x3 vdd sg13_hv_pmos w=2.54u l=0.4u ng=1
XMP3 x4 a vdd vdd sg13_hv_pmos w=2.54u l=0.4u ng=1
XMP4 cn b x4 vdd sg13_hv_pmos w=2.54u l=0.4u ng=1
XMN5 y cn vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XMP5 y cn vdd vdd sg13_hv_pmos w=1.8u l=0.4u ng=1
.ends

VDD vdd 0 {vsupply}
VSS vss 0 0

* A and B of every load switch together with the fastest table slew (25 ps, 20 to 80 %)
VAB ab 0 pulse(0 {vsupply} 1n 42p 42p 5n 10n)

* the load's delay: one tie drives C of one MAJ3_X1 (OR2 from TIEHI, AND2 from TIELO), beside a
* MAJ3_X1 whose C is an ideal rail, each with 20 fF on its output
Xhi_1 yhi_1 vdd vss tiehi
Xlo_1 ylo_1 vdd vss tielo
Xor ab ab yhi_1 or vdd vss maj3
Xor_ref ab ab vdd or_ref vdd vss maj3
Xand ab ab ylo_1 and vdd vss maj3
Xand_ref ab ab vss and_ref vdd vss maj3
Cor or vss 20f
Cor_ref or_ref vss 20f
Cand and vss 20f
Cand_ref and_ref vss 20f

* coupling: each tie drives C of four MAJ3_X1
Xhi yhi vdd vss tiehi
Xlo ylo vdd vss tielo
Xhi_l1 ab ab yhi nh1 vdd vss maj3
Xhi_l2 ab ab yhi nh2 vdd vss maj3
Xhi_l3 ab ab yhi nh3 vdd vss maj3
Xhi_l4 ab ab yhi nh4 vdd vss maj3
Xlo_l1 ab ab ylo nl1 vdd vss maj3
Xlo_l2 ab ab ylo nl2 vdd vss maj3
Xlo_l3 ab ab ylo nl3 vdd vss maj3
Xlo_l4 ab ab ylo nl4 vdd vss maj3

* DC load: iload drawn from TIEHI's Y and pushed into TIELO's
Xhi_dc yhi_dc vdd vss tiehi
Xlo_dc ylo_dc vdd vss tielo
Ihi_dc yhi_dc 0 {iload}
Ilo_dc 0 ylo_dc {iload}

* recovery from the wrong state: the operating point holds X and Y at the opposite rails
Xhi_up yhi_up vdd vss tiehi
Xlo_up ylo_up vdd vss tielo
.ic v(xhi_up.x)={vsupply} v(yhi_up)=0 v(xlo_up.x)=0 v(ylo_up)={vsupply}

* outputs as a share of VDD
Bhi hi 0 V=v(yhi)/v(vdd)
Blo lo 0 V=v(ylo)/v(vdd)
Bhi_up hi_up 0 V=v(yhi_up)/v(vdd)
Blo_up lo_up 0 V=v(ylo_up)/v(vdd)
Bhi_1 hi_1 0 V=v(yhi_1)/v(vdd)
Blo_1 lo_1 0 V=v(ylo_1)/v(vdd)
Bab ab_s 0 V=v(ab)/v(vdd)
Bor or_s 0 V=v(or)/v(vdd)
Bor_ref or_ref_s 0 V=v(or_ref)/v(vdd)
Band and_s 0 V=v(and)/v(vdd)
Band_ref and_ref_s 0 V=v(and_ref)/v(vdd)

* ngspice has no max-step option, so the 10 ps limit is the tmax field of .tran
.tran 1p 12n 0 10p

.control
set num_threads = 1
set rndseed = 1

foreach wh_value 0.15e-6 0.60e-6
  foreach wo_value 0.15e-6 0.30e-6 0.60e-6 1.20e-6
    alterparam wh = $wh_value
    alterparam wo = $wo_value
    reset

    * DC: the drop under iload, X and the leakage of one cell each
    op
    let wh = $wh_value
    let wo = $wo_value
    let hi_drop_mv = (v(vdd) - v(yhi_dc)) * 1000
    let lo_rise_mv = v(ylo_dc) * 1000
    let hi_x = v(xhi.x)
    let lo_x = v(xlo.x)
    print wh wo hi_drop_mv lo_rise_mv hi_x lo_x
    destroy all

    * coupling and recovery
    run
    let wh = $wh_value
    let wo = $wo_value
    meas tran or_rise trig v(ab_s) val=0.5 rise=1 targ v(or_s) val=0.5 rise=1
    meas tran or_rise_ref trig v(ab_s) val=0.5 rise=1 targ v(or_ref_s) val=0.5 rise=1
    meas tran or_fall trig v(ab_s) val=0.5 fall=1 targ v(or_s) val=0.5 fall=1
    meas tran or_fall_ref trig v(ab_s) val=0.5 fall=1 targ v(or_ref_s) val=0.5 fall=1
    meas tran and_rise trig v(ab_s) val=0.5 rise=1 targ v(and_s) val=0.5 rise=1
    meas tran and_rise_ref trig v(ab_s) val=0.5 rise=1 targ v(and_ref_s) val=0.5 rise=1
    meas tran and_fall trig v(ab_s) val=0.5 fall=1 targ v(and_s) val=0.5 fall=1
    meas tran and_fall_ref trig v(ab_s) val=0.5 fall=1 targ v(and_ref_s) val=0.5 fall=1
    let or_rise_pct = (or_rise / or_rise_ref - 1) * 100
    let or_fall_pct = (or_fall / or_fall_ref - 1) * 100
    let and_rise_pct = (and_rise / and_rise_ref - 1) * 100
    let and_fall_pct = (and_fall / and_fall_ref - 1) * 100
    meas tran hi_1_dip min v(hi_1) from=0.9n to=5.9n
    meas tran lo_1_peak max v(lo_1) from=0.9n to=5.9n
    let hi_1_dip_pct = (1 - hi_1_dip) * 100
    let lo_1_peak_pct = lo_1_peak * 100
    print wh wo or_rise_pct or_fall_pct and_rise_pct and_fall_pct hi_1_dip_pct lo_1_peak_pct
    meas tran hi_dip min v(hi) from=0.9n to=5.9n
    meas tran hi_peak max v(hi) from=5.9n to=11n
    meas tran lo_peak max v(lo) from=0.9n to=5.9n
    meas tran lo_dip min v(lo) from=5.9n to=11n
    meas tran hi_up when v(hi_up)=0.9 rise=1
    meas tran lo_up when v(lo_up)=0.1 fall=1
    let hi_dip_pct = (1 - hi_dip) * 100
    let hi_peak_pct = (hi_peak - 1) * 100
    let lo_peak_pct = lo_peak * 100
    let lo_dip_pct = -lo_dip * 100
    print wh wo hi_dip_pct hi_peak_pct lo_peak_pct lo_dip_pct hi_up lo_up
    destroy all
  end
end
quit
.endc

.end
