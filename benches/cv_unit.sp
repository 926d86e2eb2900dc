* unit varactor large-signal C-V, both orientations

.param wf=1.35u lf=0.5u
.param fo=5.5e9 aside=0.35
.param t0={12/fo} t1={32/fo}

* one side of a unit: gate on the bank node (a)
.subckt cv_side_a bank ctl vdd vss
Xvar ctl bank ctl ctl sg13_lv_pmos w={4*wf} l={lf} ng=4
.ends

* one side of a unit: well, source and drain on the bank node (b)
.subckt cv_side_b bank ctl vdd vss
Xvar bank ctl bank bank sg13_lv_pmos w={4*wf} l={lf} ng=4
.ends

* control node: decoder stand-in and its MOS decoupling
.subckt cv_ctl ctl drive vdd vss
Rdrv drive ctl 3k
Xdn vss ctl vss vss sg13_lv_nmos w=6u l=1u ng=4
Xdp vdd ctl vdd vdd sg13_lv_pmos w=6u l=1u ng=4
.ends

Vdd vdd 0 {vdd}

* a0hi1
Vp_a0hi1 sp_a0hi1 0 sin(0.0 {aside} {fo})
Vn_a0hi1 sn_a0hi1 0 sin(0.0 {-aside} {fo})
Rp_a0hi1 sp_a0hi1 bp_a0hi1 1
Rn_a0hi1 sn_a0hi1 bn_a0hi1 1
Vc_a0hi1 dr_a0hi1 0 {vdd}
Xc_a0hi1 k_a0hi1 dr_a0hi1 vdd 0 cv_ctl
Xp_a0hi1 bp_a0hi1 k_a0hi1 vdd 0 cv_side_a
Xn_a0hi1 bn_a0hi1 k_a0hi1 vdd 0 cv_side_a
Bq_a0hi1 q_a0hi1 0 v=-i(Vp_a0hi1)*cos(6.283185307*fo*time)
Bi_a0hi1 r_a0hi1 0 v=-i(Vp_a0hi1)*sin(6.283185307*fo*time)
.meas tran iq_a0hi1 integ v(q_a0hi1) from={t0} to={t1}
.meas tran ii_a0hi1 integ v(r_a0hi1) from={t0} to={t1}
.meas tran c_a0hi1_ff param='2*iq_a0hi1/(t1-t0)/(6.283185307*fo*aside)*1e15'
.meas tran g_a0hi1_us param='2*ii_a0hi1/(t1-t0)/(aside)*1e6'

* a0hi15
Vp_a0hi15 sp_a0hi15 0 sin(0.0 {1.5*aside} {fo})
Vn_a0hi15 sn_a0hi15 0 sin(0.0 {-1.5*aside} {fo})
Rp_a0hi15 sp_a0hi15 bp_a0hi15 1
Rn_a0hi15 sn_a0hi15 bn_a0hi15 1
Vc_a0hi15 dr_a0hi15 0 {vdd}
Xc_a0hi15 k_a0hi15 dr_a0hi15 vdd 0 cv_ctl
Xp_a0hi15 bp_a0hi15 k_a0hi15 vdd 0 cv_side_a
Xn_a0hi15 bn_a0hi15 k_a0hi15 vdd 0 cv_side_a
Bq_a0hi15 q_a0hi15 0 v=-i(Vp_a0hi15)*cos(6.283185307*fo*time)
Bi_a0hi15 r_a0hi15 0 v=-i(Vp_a0hi15)*sin(6.283185307*fo*time)
.meas tran iq_a0hi15 integ v(q_a0hi15) from={t0} to={t1}
.meas tran ii_a0hi15 integ v(r_a0hi15) from={t0} to={t1}
.meas tran c_a0hi15_ff param='2*iq_a0hi15/(t1-t0)/(6.283185307*fo*1.5*aside)*1e15'
.meas tran g_a0hi15_us param='2*ii_a0hi15/(t1-t0)/(1.5*aside)*1e6'

* a0lo1
Vp_a0lo1 sp_a0lo1 0 sin(0.0 {aside} {fo})
Vn_a0lo1 sn_a0lo1 0 sin(0.0 {-aside} {fo})
Rp_a0lo1 sp_a0lo1 bp_a0lo1 1
Rn_a0lo1 sn_a0lo1 bn_a0lo1 1
Vc_a0lo1 dr_a0lo1 0 0
Xc_a0lo1 k_a0lo1 dr_a0lo1 vdd 0 cv_ctl
Xp_a0lo1 bp_a0lo1 k_a0lo1 vdd 0 cv_side_a
Xn_a0lo1 bn_a0lo1 k_a0lo1 vdd 0 cv_side_a
Bq_a0lo1 q_a0lo1 0 v=-i(Vp_a0lo1)*cos(6.283185307*fo*time)
Bi_a0lo1 r_a0lo1 0 v=-i(Vp_a0lo1)*sin(6.283185307*fo*time)
.meas tran iq_a0lo1 integ v(q_a0lo1) from={t0} to={t1}
.meas tran ii_a0lo1 integ v(r_a0lo1) from={t0} to={t1}
.meas tran c_a0lo1_ff param='2*iq_a0lo1/(t1-t0)/(6.283185307*fo*aside)*1e15'
.meas tran g_a0lo1_us param='2*ii_a0lo1/(t1-t0)/(aside)*1e6'

* a0lo15
Vp_a0lo15 sp_a0lo15 0 sin(0.0 {1.5*aside} {fo})
Vn_a0lo15 sn_a0lo15 0 sin(0.0 {-1.5*aside} {fo})
Rp_a0lo15 sp_a0lo15 bp_a0lo15 1
Rn_a0lo15 sn_a0lo15 bn_a0lo15 1
Vc_a0lo15 dr_a0lo15 0 0
Xc_a0lo15 k_a0lo15 dr_a0lo15 vdd 0 cv_ctl
Xp_a0lo15 bp_a0lo15 k_a0lo15 vdd 0 cv_side_a
Xn_a0lo15 bn_a0lo15 k_a0lo15 vdd 0 cv_side_a
Bq_a0lo15 q_a0lo15 0 v=-i(Vp_a0lo15)*cos(6.283185307*fo*time)
Bi_a0lo15 r_a0lo15 0 v=-i(Vp_a0lo15)*sin(6.283185307*fo*time)
.meas tran iq_a0lo15 integ v(q_a0lo15) from={t0} to={t1}
.meas tran ii_a0lo15 integ v(r_a0lo15) from={t0} to={t1}
.meas tran c_a0lo15_ff param='2*iq_a0lo15/(t1-t0)/(6.283185307*fo*1.5*aside)*1e15'
.meas tran g_a0lo15_us param='2*ii_a0lo15/(t1-t0)/(1.5*aside)*1e6'

* a1hi1
Vp_a1hi1 sp_a1hi1 0 sin(0.1 {aside} {fo})
Vn_a1hi1 sn_a1hi1 0 sin(0.1 {-aside} {fo})
Rp_a1hi1 sp_a1hi1 bp_a1hi1 1
Rn_a1hi1 sn_a1hi1 bn_a1hi1 1
Vc_a1hi1 dr_a1hi1 0 {vdd}
Xc_a1hi1 k_a1hi1 dr_a1hi1 vdd 0 cv_ctl
Xp_a1hi1 bp_a1hi1 k_a1hi1 vdd 0 cv_side_a
Xn_a1hi1 bn_a1hi1 k_a1hi1 vdd 0 cv_side_a
Bq_a1hi1 q_a1hi1 0 v=-i(Vp_a1hi1)*cos(6.283185307*fo*time)
Bi_a1hi1 r_a1hi1 0 v=-i(Vp_a1hi1)*sin(6.283185307*fo*time)
.meas tran iq_a1hi1 integ v(q_a1hi1) from={t0} to={t1}
.meas tran ii_a1hi1 integ v(r_a1hi1) from={t0} to={t1}
.meas tran c_a1hi1_ff param='2*iq_a1hi1/(t1-t0)/(6.283185307*fo*aside)*1e15'
.meas tran g_a1hi1_us param='2*ii_a1hi1/(t1-t0)/(aside)*1e6'

* a1hi15
Vp_a1hi15 sp_a1hi15 0 sin(0.1 {1.5*aside} {fo})
Vn_a1hi15 sn_a1hi15 0 sin(0.1 {-1.5*aside} {fo})
Rp_a1hi15 sp_a1hi15 bp_a1hi15 1
Rn_a1hi15 sn_a1hi15 bn_a1hi15 1
Vc_a1hi15 dr_a1hi15 0 {vdd}
Xc_a1hi15 k_a1hi15 dr_a1hi15 vdd 0 cv_ctl
Xp_a1hi15 bp_a1hi15 k_a1hi15 vdd 0 cv_side_a
Xn_a1hi15 bn_a1hi15 k_a1hi15 vdd 0 cv_side_a
Bq_a1hi15 q_a1hi15 0 v=-i(Vp_a1hi15)*cos(6.283185307*fo*time)
Bi_a1hi15 r_a1hi15 0 v=-i(Vp_a1hi15)*sin(6.283185307*fo*time)
.meas tran iq_a1hi15 integ v(q_a1hi15) from={t0} to={t1}
.meas tran ii_a1hi15 integ v(r_a1hi15) from={t0} to={t1}
.meas tran c_a1hi15_ff param='2*iq_a1hi15/(t1-t0)/(6.283185307*fo*1.5*aside)*1e15'
.meas tran g_a1hi15_us param='2*ii_a1hi15/(t1-t0)/(1.5*aside)*1e6'

* a1lo1
Vp_a1lo1 sp_a1lo1 0 sin(0.1 {aside} {fo})
Vn_a1lo1 sn_a1lo1 0 sin(0.1 {-aside} {fo})
Rp_a1lo1 sp_a1lo1 bp_a1lo1 1
Rn_a1lo1 sn_a1lo1 bn_a1lo1 1
Vc_a1lo1 dr_a1lo1 0 0
Xc_a1lo1 k_a1lo1 dr_a1lo1 vdd 0 cv_ctl
Xp_a1lo1 bp_a1lo1 k_a1lo1 vdd 0 cv_side_a
Xn_a1lo1 bn_a1lo1 k_a1lo1 vdd 0 cv_side_a
Bq_a1lo1 q_a1lo1 0 v=-i(Vp_a1lo1)*cos(6.283185307*fo*time)
Bi_a1lo1 r_a1lo1 0 v=-i(Vp_a1lo1)*sin(6.283185307*fo*time)
.meas tran iq_a1lo1 integ v(q_a1lo1) from={t0} to={t1}
.meas tran ii_a1lo1 integ v(r_a1lo1) from={t0} to={t1}
.meas tran c_a1lo1_ff param='2*iq_a1lo1/(t1-t0)/(6.283185307*fo*aside)*1e15'
.meas tran g_a1lo1_us param='2*ii_a1lo1/(t1-t0)/(aside)*1e6'

* a1lo15
Vp_a1lo15 sp_a1lo15 0 sin(0.1 {1.5*aside} {fo})
Vn_a1lo15 sn_a1lo15 0 sin(0.1 {-1.5*aside} {fo})
Rp_a1lo15 sp_a1lo15 bp_a1lo15 1
Rn_a1lo15 sn_a1lo15 bn_a1lo15 1
Vc_a1lo15 dr_a1lo15 0 0
Xc_a1lo15 k_a1lo15 dr_a1lo15 vdd 0 cv_ctl
Xp_a1lo15 bp_a1lo15 k_a1lo15 vdd 0 cv_side_a
Xn_a1lo15 bn_a1lo15 k_a1lo15 vdd 0 cv_side_a
Bq_a1lo15 q_a1lo15 0 v=-i(Vp_a1lo15)*cos(6.283185307*fo*time)
Bi_a1lo15 r_a1lo15 0 v=-i(Vp_a1lo15)*sin(6.283185307*fo*time)
.meas tran iq_a1lo15 integ v(q_a1lo15) from={t0} to={t1}
.meas tran ii_a1lo15 integ v(r_a1lo15) from={t0} to={t1}
.meas tran c_a1lo15_ff param='2*iq_a1lo15/(t1-t0)/(6.283185307*fo*1.5*aside)*1e15'
.meas tran g_a1lo15_us param='2*ii_a1lo15/(t1-t0)/(1.5*aside)*1e6'

* a2hi1
Vp_a2hi1 sp_a2hi1 0 sin(0.2 {aside} {fo})
Vn_a2hi1 sn_a2hi1 0 sin(0.2 {-aside} {fo})
Rp_a2hi1 sp_a2hi1 bp_a2hi1 1
Rn_a2hi1 sn_a2hi1 bn_a2hi1 1
Vc_a2hi1 dr_a2hi1 0 {vdd}
Xc_a2hi1 k_a2hi1 dr_a2hi1 vdd 0 cv_ctl
Xp_a2hi1 bp_a2hi1 k_a2hi1 vdd 0 cv_side_a
Xn_a2hi1 bn_a2hi1 k_a2hi1 vdd 0 cv_side_a
Bq_a2hi1 q_a2hi1 0 v=-i(Vp_a2hi1)*cos(6.283185307*fo*time)
Bi_a2hi1 r_a2hi1 0 v=-i(Vp_a2hi1)*sin(6.283185307*fo*time)
.meas tran iq_a2hi1 integ v(q_a2hi1) from={t0} to={t1}
.meas tran ii_a2hi1 integ v(r_a2hi1) from={t0} to={t1}
.meas tran c_a2hi1_ff param='2*iq_a2hi1/(t1-t0)/(6.283185307*fo*aside)*1e15'
.meas tran g_a2hi1_us param='2*ii_a2hi1/(t1-t0)/(aside)*1e6'

* a2hi15
Vp_a2hi15 sp_a2hi15 0 sin(0.2 {1.5*aside} {fo})
Vn_a2hi15 sn_a2hi15 0 sin(0.2 {-1.5*aside} {fo})
Rp_a2hi15 sp_a2hi15 bp_a2hi15 1
Rn_a2hi15 sn_a2hi15 bn_a2hi15 1
Vc_a2hi15 dr_a2hi15 0 {vdd}
Xc_a2hi15 k_a2hi15 dr_a2hi15 vdd 0 cv_ctl
Xp_a2hi15 bp_a2hi15 k_a2hi15 vdd 0 cv_side_a
Xn_a2hi15 bn_a2hi15 k_a2hi15 vdd 0 cv_side_a
Bq_a2hi15 q_a2hi15 0 v=-i(Vp_a2hi15)*cos(6.283185307*fo*time)
Bi_a2hi15 r_a2hi15 0 v=-i(Vp_a2hi15)*sin(6.283185307*fo*time)
.meas tran iq_a2hi15 integ v(q_a2hi15) from={t0} to={t1}
.meas tran ii_a2hi15 integ v(r_a2hi15) from={t0} to={t1}
.meas tran c_a2hi15_ff param='2*iq_a2hi15/(t1-t0)/(6.283185307*fo*1.5*aside)*1e15'
.meas tran g_a2hi15_us param='2*ii_a2hi15/(t1-t0)/(1.5*aside)*1e6'

* a2lo1
Vp_a2lo1 sp_a2lo1 0 sin(0.2 {aside} {fo})
Vn_a2lo1 sn_a2lo1 0 sin(0.2 {-aside} {fo})
Rp_a2lo1 sp_a2lo1 bp_a2lo1 1
Rn_a2lo1 sn_a2lo1 bn_a2lo1 1
Vc_a2lo1 dr_a2lo1 0 0
Xc_a2lo1 k_a2lo1 dr_a2lo1 vdd 0 cv_ctl
Xp_a2lo1 bp_a2lo1 k_a2lo1 vdd 0 cv_side_a
Xn_a2lo1 bn_a2lo1 k_a2lo1 vdd 0 cv_side_a
Bq_a2lo1 q_a2lo1 0 v=-i(Vp_a2lo1)*cos(6.283185307*fo*time)
Bi_a2lo1 r_a2lo1 0 v=-i(Vp_a2lo1)*sin(6.283185307*fo*time)
.meas tran iq_a2lo1 integ v(q_a2lo1) from={t0} to={t1}
.meas tran ii_a2lo1 integ v(r_a2lo1) from={t0} to={t1}
.meas tran c_a2lo1_ff param='2*iq_a2lo1/(t1-t0)/(6.283185307*fo*aside)*1e15'
.meas tran g_a2lo1_us param='2*ii_a2lo1/(t1-t0)/(aside)*1e6'

* a2lo15
Vp_a2lo15 sp_a2lo15 0 sin(0.2 {1.5*aside} {fo})
Vn_a2lo15 sn_a2lo15 0 sin(0.2 {-1.5*aside} {fo})
Rp_a2lo15 sp_a2lo15 bp_a2lo15 1
Rn_a2lo15 sn_a2lo15 bn_a2lo15 1
Vc_a2lo15 dr_a2lo15 0 0
Xc_a2lo15 k_a2lo15 dr_a2lo15 vdd 0 cv_ctl
Xp_a2lo15 bp_a2lo15 k_a2lo15 vdd 0 cv_side_a
Xn_a2lo15 bn_a2lo15 k_a2lo15 vdd 0 cv_side_a
Bq_a2lo15 q_a2lo15 0 v=-i(Vp_a2lo15)*cos(6.283185307*fo*time)
Bi_a2lo15 r_a2lo15 0 v=-i(Vp_a2lo15)*sin(6.283185307*fo*time)
.meas tran iq_a2lo15 integ v(q_a2lo15) from={t0} to={t1}
.meas tran ii_a2lo15 integ v(r_a2lo15) from={t0} to={t1}
.meas tran c_a2lo15_ff param='2*iq_a2lo15/(t1-t0)/(6.283185307*fo*1.5*aside)*1e15'
.meas tran g_a2lo15_us param='2*ii_a2lo15/(t1-t0)/(1.5*aside)*1e6'

* a3hi1
Vp_a3hi1 sp_a3hi1 0 sin(0.3 {aside} {fo})
Vn_a3hi1 sn_a3hi1 0 sin(0.3 {-aside} {fo})
Rp_a3hi1 sp_a3hi1 bp_a3hi1 1
Rn_a3hi1 sn_a3hi1 bn_a3hi1 1
Vc_a3hi1 dr_a3hi1 0 {vdd}
Xc_a3hi1 k_a3hi1 dr_a3hi1 vdd 0 cv_ctl
Xp_a3hi1 bp_a3hi1 k_a3hi1 vdd 0 cv_side_a
Xn_a3hi1 bn_a3hi1 k_a3hi1 vdd 0 cv_side_a
Bq_a3hi1 q_a3hi1 0 v=-i(Vp_a3hi1)*cos(6.283185307*fo*time)
Bi_a3hi1 r_a3hi1 0 v=-i(Vp_a3hi1)*sin(6.283185307*fo*time)
.meas tran iq_a3hi1 integ v(q_a3hi1) from={t0} to={t1}
.meas tran ii_a3hi1 integ v(r_a3hi1) from={t0} to={t1}
.meas tran c_a3hi1_ff param='2*iq_a3hi1/(t1-t0)/(6.283185307*fo*aside)*1e15'
.meas tran g_a3hi1_us param='2*ii_a3hi1/(t1-t0)/(aside)*1e6'

* a3hi15
Vp_a3hi15 sp_a3hi15 0 sin(0.3 {1.5*aside} {fo})
Vn_a3hi15 sn_a3hi15 0 sin(0.3 {-1.5*aside} {fo})
Rp_a3hi15 sp_a3hi15 bp_a3hi15 1
Rn_a3hi15 sn_a3hi15 bn_a3hi15 1
Vc_a3hi15 dr_a3hi15 0 {vdd}
Xc_a3hi15 k_a3hi15 dr_a3hi15 vdd 0 cv_ctl
Xp_a3hi15 bp_a3hi15 k_a3hi15 vdd 0 cv_side_a
Xn_a3hi15 bn_a3hi15 k_a3hi15 vdd 0 cv_side_a
Bq_a3hi15 q_a3hi15 0 v=-i(Vp_a3hi15)*cos(6.283185307*fo*time)
Bi_a3hi15 r_a3hi15 0 v=-i(Vp_a3hi15)*sin(6.283185307*fo*time)
.meas tran iq_a3hi15 integ v(q_a3hi15) from={t0} to={t1}
.meas tran ii_a3hi15 integ v(r_a3hi15) from={t0} to={t1}
.meas tran c_a3hi15_ff param='2*iq_a3hi15/(t1-t0)/(6.283185307*fo*1.5*aside)*1e15'
.meas tran g_a3hi15_us param='2*ii_a3hi15/(t1-t0)/(1.5*aside)*1e6'

* a3lo1
Vp_a3lo1 sp_a3lo1 0 sin(0.3 {aside} {fo})
Vn_a3lo1 sn_a3lo1 0 sin(0.3 {-aside} {fo})
Rp_a3lo1 sp_a3lo1 bp_a3lo1 1
Rn_a3lo1 sn_a3lo1 bn_a3lo1 1
Vc_a3lo1 dr_a3lo1 0 0
Xc_a3lo1 k_a3lo1 dr_a3lo1 vdd 0 cv_ctl
Xp_a3lo1 bp_a3lo1 k_a3lo1 vdd 0 cv_side_a
Xn_a3lo1 bn_a3lo1 k_a3lo1 vdd 0 cv_side_a
Bq_a3lo1 q_a3lo1 0 v=-i(Vp_a3lo1)*cos(6.283185307*fo*time)
Bi_a3lo1 r_a3lo1 0 v=-i(Vp_a3lo1)*sin(6.283185307*fo*time)
.meas tran iq_a3lo1 integ v(q_a3lo1) from={t0} to={t1}
.meas tran ii_a3lo1 integ v(r_a3lo1) from={t0} to={t1}
.meas tran c_a3lo1_ff param='2*iq_a3lo1/(t1-t0)/(6.283185307*fo*aside)*1e15'
.meas tran g_a3lo1_us param='2*ii_a3lo1/(t1-t0)/(aside)*1e6'

* a3lo15
Vp_a3lo15 sp_a3lo15 0 sin(0.3 {1.5*aside} {fo})
Vn_a3lo15 sn_a3lo15 0 sin(0.3 {-1.5*aside} {fo})
Rp_a3lo15 sp_a3lo15 bp_a3lo15 1
Rn_a3lo15 sn_a3lo15 bn_a3lo15 1
Vc_a3lo15 dr_a3lo15 0 0
Xc_a3lo15 k_a3lo15 dr_a3lo15 vdd 0 cv_ctl
Xp_a3lo15 bp_a3lo15 k_a3lo15 vdd 0 cv_side_a
Xn_a3lo15 bn_a3lo15 k_a3lo15 vdd 0 cv_side_a
Bq_a3lo15 q_a3lo15 0 v=-i(Vp_a3lo15)*cos(6.283185307*fo*time)
Bi_a3lo15 r_a3lo15 0 v=-i(Vp_a3lo15)*sin(6.283185307*fo*time)
.meas tran iq_a3lo15 integ v(q_a3lo15) from={t0} to={t1}
.meas tran ii_a3lo15 integ v(r_a3lo15) from={t0} to={t1}
.meas tran c_a3lo15_ff param='2*iq_a3lo15/(t1-t0)/(6.283185307*fo*1.5*aside)*1e15'
.meas tran g_a3lo15_us param='2*ii_a3lo15/(t1-t0)/(1.5*aside)*1e6'

* b8hi1
Vp_b8hi1 sp_b8hi1 0 sin(0.8 {aside} {fo})
Vn_b8hi1 sn_b8hi1 0 sin(0.8 {-aside} {fo})
Rp_b8hi1 sp_b8hi1 bp_b8hi1 1
Rn_b8hi1 sn_b8hi1 bn_b8hi1 1
Vc_b8hi1 dr_b8hi1 0 0
Xc_b8hi1 k_b8hi1 dr_b8hi1 vdd 0 cv_ctl
Xp_b8hi1 bp_b8hi1 k_b8hi1 vdd 0 cv_side_b
Xn_b8hi1 bn_b8hi1 k_b8hi1 vdd 0 cv_side_b
Bq_b8hi1 q_b8hi1 0 v=-i(Vp_b8hi1)*cos(6.283185307*fo*time)
Bi_b8hi1 r_b8hi1 0 v=-i(Vp_b8hi1)*sin(6.283185307*fo*time)
.meas tran iq_b8hi1 integ v(q_b8hi1) from={t0} to={t1}
.meas tran ii_b8hi1 integ v(r_b8hi1) from={t0} to={t1}
.meas tran c_b8hi1_ff param='2*iq_b8hi1/(t1-t0)/(6.283185307*fo*aside)*1e15'
.meas tran g_b8hi1_us param='2*ii_b8hi1/(t1-t0)/(aside)*1e6'

* b8hi15
Vp_b8hi15 sp_b8hi15 0 sin(0.8 {1.5*aside} {fo})
Vn_b8hi15 sn_b8hi15 0 sin(0.8 {-1.5*aside} {fo})
Rp_b8hi15 sp_b8hi15 bp_b8hi15 1
Rn_b8hi15 sn_b8hi15 bn_b8hi15 1
Vc_b8hi15 dr_b8hi15 0 0
Xc_b8hi15 k_b8hi15 dr_b8hi15 vdd 0 cv_ctl
Xp_b8hi15 bp_b8hi15 k_b8hi15 vdd 0 cv_side_b
Xn_b8hi15 bn_b8hi15 k_b8hi15 vdd 0 cv_side_b
Bq_b8hi15 q_b8hi15 0 v=-i(Vp_b8hi15)*cos(6.283185307*fo*time)
Bi_b8hi15 r_b8hi15 0 v=-i(Vp_b8hi15)*sin(6.283185307*fo*time)
.meas tran iq_b8hi15 integ v(q_b8hi15) from={t0} to={t1}
.meas tran ii_b8hi15 integ v(r_b8hi15) from={t0} to={t1}
.meas tran c_b8hi15_ff param='2*iq_b8hi15/(t1-t0)/(6.283185307*fo*1.5*aside)*1e15'
.meas tran g_b8hi15_us param='2*ii_b8hi15/(t1-t0)/(1.5*aside)*1e6'

* b8lo1
Vp_b8lo1 sp_b8lo1 0 sin(0.8 {aside} {fo})
Vn_b8lo1 sn_b8lo1 0 sin(0.8 {-aside} {fo})
Rp_b8lo1 sp_b8lo1 bp_b8lo1 1
Rn_b8lo1 sn_b8lo1 bn_b8lo1 1
Vc_b8lo1 dr_b8lo1 0 {vdd}
Xc_b8lo1 k_b8lo1 dr_b8lo1 vdd 0 cv_ctl
Xp_b8lo1 bp_b8lo1 k_b8lo1 vdd 0 cv_side_b
Xn_b8lo1 bn_b8lo1 k_b8lo1 vdd 0 cv_side_b
Bq_b8lo1 q_b8lo1 0 v=-i(Vp_b8lo1)*cos(6.283185307*fo*time)
Bi_b8lo1 r_b8lo1 0 v=-i(Vp_b8lo1)*sin(6.283185307*fo*time)
.meas tran iq_b8lo1 integ v(q_b8lo1) from={t0} to={t1}
.meas tran ii_b8lo1 integ v(r_b8lo1) from={t0} to={t1}
.meas tran c_b8lo1_ff param='2*iq_b8lo1/(t1-t0)/(6.283185307*fo*aside)*1e15'
.meas tran g_b8lo1_us param='2*ii_b8lo1/(t1-t0)/(aside)*1e6'

* b8lo15
Vp_b8lo15 sp_b8lo15 0 sin(0.8 {1.5*aside} {fo})
Vn_b8lo15 sn_b8lo15 0 sin(0.8 {-1.5*aside} {fo})
Rp_b8lo15 sp_b8lo15 bp_b8lo15 1
Rn_b8lo15 sn_b8lo15 bn_b8lo15 1
Vc_b8lo15 dr_b8lo15 0 {vdd}
Xc_b8lo15 k_b8lo15 dr_b8lo15 vdd 0 cv_ctl
Xp_b8lo15 bp_b8lo15 k_b8lo15 vdd 0 cv_side_b
Xn_b8lo15 bn_b8lo15 k_b8lo15 vdd 0 cv_side_b
Bq_b8lo15 q_b8lo15 0 v=-i(Vp_b8lo15)*cos(6.283185307*fo*time)
Bi_b8lo15 r_b8lo15 0 v=-i(Vp_b8lo15)*sin(6.283185307*fo*time)
.meas tran iq_b8lo15 integ v(q_b8lo15) from={t0} to={t1}
.meas tran ii_b8lo15 integ v(r_b8lo15) from={t0} to={t1}
.meas tran c_b8lo15_ff param='2*iq_b8lo15/(t1-t0)/(6.283185307*fo*1.5*aside)*1e15'
.meas tran g_b8lo15_us param='2*ii_b8lo15/(t1-t0)/(1.5*aside)*1e6'

* b9hi1
Vp_b9hi1 sp_b9hi1 0 sin(0.9 {aside} {fo})
Vn_b9hi1 sn_b9hi1 0 sin(0.9 {-aside} {fo})
Rp_b9hi1 sp_b9hi1 bp_b9hi1 1
Rn_b9hi1 sn_b9hi1 bn_b9hi1 1
Vc_b9hi1 dr_b9hi1 0 0
Xc_b9hi1 k_b9hi1 dr_b9hi1 vdd 0 cv_ctl
Xp_b9hi1 bp_b9hi1 k_b9hi1 vdd 0 cv_side_b
Xn_b9hi1 bn_b9hi1 k_b9hi1 vdd 0 cv_side_b
Bq_b9hi1 q_b9hi1 0 v=-i(Vp_b9hi1)*cos(6.283185307*fo*time)
Bi_b9hi1 r_b9hi1 0 v=-i(Vp_b9hi1)*sin(6.283185307*fo*time)
.meas tran iq_b9hi1 integ v(q_b9hi1) from={t0} to={t1}
.meas tran ii_b9hi1 integ v(r_b9hi1) from={t0} to={t1}
.meas tran c_b9hi1_ff param='2*iq_b9hi1/(t1-t0)/(6.283185307*fo*aside)*1e15'
.meas tran g_b9hi1_us param='2*ii_b9hi1/(t1-t0)/(aside)*1e6'

* b9hi15
Vp_b9hi15 sp_b9hi15 0 sin(0.9 {1.5*aside} {fo})
Vn_b9hi15 sn_b9hi15 0 sin(0.9 {-1.5*aside} {fo})
Rp_b9hi15 sp_b9hi15 bp_b9hi15 1
Rn_b9hi15 sn_b9hi15 bn_b9hi15 1
Vc_b9hi15 dr_b9hi15 0 0
Xc_b9hi15 k_b9hi15 dr_b9hi15 vdd 0 cv_ctl
Xp_b9hi15 bp_b9hi15 k_b9hi15 vdd 0 cv_side_b
Xn_b9hi15 bn_b9hi15 k_b9hi15 vdd 0 cv_side_b
Bq_b9hi15 q_b9hi15 0 v=-i(Vp_b9hi15)*cos(6.283185307*fo*time)
Bi_b9hi15 r_b9hi15 0 v=-i(Vp_b9hi15)*sin(6.283185307*fo*time)
.meas tran iq_b9hi15 integ v(q_b9hi15) from={t0} to={t1}
.meas tran ii_b9hi15 integ v(r_b9hi15) from={t0} to={t1}
.meas tran c_b9hi15_ff param='2*iq_b9hi15/(t1-t0)/(6.283185307*fo*1.5*aside)*1e15'
.meas tran g_b9hi15_us param='2*ii_b9hi15/(t1-t0)/(1.5*aside)*1e6'

* b9lo1
Vp_b9lo1 sp_b9lo1 0 sin(0.9 {aside} {fo})
Vn_b9lo1 sn_b9lo1 0 sin(0.9 {-aside} {fo})
Rp_b9lo1 sp_b9lo1 bp_b9lo1 1
Rn_b9lo1 sn_b9lo1 bn_b9lo1 1
Vc_b9lo1 dr_b9lo1 0 {vdd}
Xc_b9lo1 k_b9lo1 dr_b9lo1 vdd 0 cv_ctl
Xp_b9lo1 bp_b9lo1 k_b9lo1 vdd 0 cv_side_b
Xn_b9lo1 bn_b9lo1 k_b9lo1 vdd 0 cv_side_b
Bq_b9lo1 q_b9lo1 0 v=-i(Vp_b9lo1)*cos(6.283185307*fo*time)
Bi_b9lo1 r_b9lo1 0 v=-i(Vp_b9lo1)*sin(6.283185307*fo*time)
.meas tran iq_b9lo1 integ v(q_b9lo1) from={t0} to={t1}
.meas tran ii_b9lo1 integ v(r_b9lo1) from={t0} to={t1}
.meas tran c_b9lo1_ff param='2*iq_b9lo1/(t1-t0)/(6.283185307*fo*aside)*1e15'
.meas tran g_b9lo1_us param='2*ii_b9lo1/(t1-t0)/(aside)*1e6'

* b9lo15
Vp_b9lo15 sp_b9lo15 0 sin(0.9 {1.5*aside} {fo})
Vn_b9lo15 sn_b9lo15 0 sin(0.9 {-1.5*aside} {fo})
Rp_b9lo15 sp_b9lo15 bp_b9lo15 1
Rn_b9lo15 sn_b9lo15 bn_b9lo15 1
Vc_b9lo15 dr_b9lo15 0 {vdd}
Xc_b9lo15 k_b9lo15 dr_b9lo15 vdd 0 cv_ctl
Xp_b9lo15 bp_b9lo15 k_b9lo15 vdd 0 cv_side_b
Xn_b9lo15 bn_b9lo15 k_b9lo15 vdd 0 cv_side_b
Bq_b9lo15 q_b9lo15 0 v=-i(Vp_b9lo15)*cos(6.283185307*fo*time)
Bi_b9lo15 r_b9lo15 0 v=-i(Vp_b9lo15)*sin(6.283185307*fo*time)
.meas tran iq_b9lo15 integ v(q_b9lo15) from={t0} to={t1}
.meas tran ii_b9lo15 integ v(r_b9lo15) from={t0} to={t1}
.meas tran c_b9lo15_ff param='2*iq_b9lo15/(t1-t0)/(6.283185307*fo*1.5*aside)*1e15'
.meas tran g_b9lo15_us param='2*ii_b9lo15/(t1-t0)/(1.5*aside)*1e6'

* b10hi1
Vp_b10hi1 sp_b10hi1 0 sin(1.0 {aside} {fo})
Vn_b10hi1 sn_b10hi1 0 sin(1.0 {-aside} {fo})
Rp_b10hi1 sp_b10hi1 bp_b10hi1 1
Rn_b10hi1 sn_b10hi1 bn_b10hi1 1
Vc_b10hi1 dr_b10hi1 0 0
Xc_b10hi1 k_b10hi1 dr_b10hi1 vdd 0 cv_ctl
Xp_b10hi1 bp_b10hi1 k_b10hi1 vdd 0 cv_side_b
Xn_b10hi1 bn_b10hi1 k_b10hi1 vdd 0 cv_side_b
Bq_b10hi1 q_b10hi1 0 v=-i(Vp_b10hi1)*cos(6.283185307*fo*time)
Bi_b10hi1 r_b10hi1 0 v=-i(Vp_b10hi1)*sin(6.283185307*fo*time)
.meas tran iq_b10hi1 integ v(q_b10hi1) from={t0} to={t1}
.meas tran ii_b10hi1 integ v(r_b10hi1) from={t0} to={t1}
.meas tran c_b10hi1_ff param='2*iq_b10hi1/(t1-t0)/(6.283185307*fo*aside)*1e15'
.meas tran g_b10hi1_us param='2*ii_b10hi1/(t1-t0)/(aside)*1e6'

* b10hi15
Vp_b10hi15 sp_b10hi15 0 sin(1.0 {1.5*aside} {fo})
Vn_b10hi15 sn_b10hi15 0 sin(1.0 {-1.5*aside} {fo})
Rp_b10hi15 sp_b10hi15 bp_b10hi15 1
Rn_b10hi15 sn_b10hi15 bn_b10hi15 1
Vc_b10hi15 dr_b10hi15 0 0
Xc_b10hi15 k_b10hi15 dr_b10hi15 vdd 0 cv_ctl
Xp_b10hi15 bp_b10hi15 k_b10hi15 vdd 0 cv_side_b
Xn_b10hi15 bn_b10hi15 k_b10hi15 vdd 0 cv_side_b
Bq_b10hi15 q_b10hi15 0 v=-i(Vp_b10hi15)*cos(6.283185307*fo*time)
Bi_b10hi15 r_b10hi15 0 v=-i(Vp_b10hi15)*sin(6.283185307*fo*time)
.meas tran iq_b10hi15 integ v(q_b10hi15) from={t0} to={t1}
.meas tran ii_b10hi15 integ v(r_b10hi15) from={t0} to={t1}
.meas tran c_b10hi15_ff param='2*iq_b10hi15/(t1-t0)/(6.283185307*fo*1.5*aside)*1e15'
.meas tran g_b10hi15_us param='2*ii_b10hi15/(t1-t0)/(1.5*aside)*1e6'

* b10lo1
Vp_b10lo1 sp_b10lo1 0 sin(1.0 {aside} {fo})
Vn_b10lo1 sn_b10lo1 0 sin(1.0 {-aside} {fo})
Rp_b10lo1 sp_b10lo1 bp_b10lo1 1
Rn_b10lo1 sn_b10lo1 bn_b10lo1 1
Vc_b10lo1 dr_b10lo1 0 {vdd}
Xc_b10lo1 k_b10lo1 dr_b10lo1 vdd 0 cv_ctl
Xp_b10lo1 bp_b10lo1 k_b10lo1 vdd 0 cv_side_b
Xn_b10lo1 bn_b10lo1 k_b10lo1 vdd 0 cv_side_b
Bq_b10lo1 q_b10lo1 0 v=-i(Vp_b10lo1)*cos(6.283185307*fo*time)
Bi_b10lo1 r_b10lo1 0 v=-i(Vp_b10lo1)*sin(6.283185307*fo*time)
.meas tran iq_b10lo1 integ v(q_b10lo1) from={t0} to={t1}
.meas tran ii_b10lo1 integ v(r_b10lo1) from={t0} to={t1}
.meas tran c_b10lo1_ff param='2*iq_b10lo1/(t1-t0)/(6.283185307*fo*aside)*1e15'
.meas tran g_b10lo1_us param='2*ii_b10lo1/(t1-t0)/(aside)*1e6'

* b10lo15
Vp_b10lo15 sp_b10lo15 0 sin(1.0 {1.5*aside} {fo})
Vn_b10lo15 sn_b10lo15 0 sin(1.0 {-1.5*aside} {fo})
Rp_b10lo15 sp_b10lo15 bp_b10lo15 1
Rn_b10lo15 sn_b10lo15 bn_b10lo15 1
Vc_b10lo15 dr_b10lo15 0 {vdd}
Xc_b10lo15 k_b10lo15 dr_b10lo15 vdd 0 cv_ctl
Xp_b10lo15 bp_b10lo15 k_b10lo15 vdd 0 cv_side_b
Xn_b10lo15 bn_b10lo15 k_b10lo15 vdd 0 cv_side_b
Bq_b10lo15 q_b10lo15 0 v=-i(Vp_b10lo15)*cos(6.283185307*fo*time)
Bi_b10lo15 r_b10lo15 0 v=-i(Vp_b10lo15)*sin(6.283185307*fo*time)
.meas tran iq_b10lo15 integ v(q_b10lo15) from={t0} to={t1}
.meas tran ii_b10lo15 integ v(r_b10lo15) from={t0} to={t1}
.meas tran c_b10lo15_ff param='2*iq_b10lo15/(t1-t0)/(6.283185307*fo*1.5*aside)*1e15'
.meas tran g_b10lo15_us param='2*ii_b10lo15/(t1-t0)/(1.5*aside)*1e6'

.options reltol=1e-4 method=gear
.tran 0.5p {t1} 0 1p

.control
set num_threads=1
.endc

.end
