* unit varactor large-signal C-V, both orientations

.param wf=2.7u lf=0.5u
.param fo=5.5e9 aside=0.35
.param t0={12/fo} t1={32/fo}

* one side of a unit: gate on the bank node (a)
.subckt cv_side_a bank ctl vdd vss
Xvar ctl bank ctl ctl sg13_lv_pmos w={2*wf} l={lf} ng=2
.ends

* one side of a unit: well, source and drain on the bank node (b)
.subckt cv_side_b bank ctl vdd vss
Xvar bank ctl bank bank sg13_lv_pmos w={2*wf} l={lf} ng=2
.ends

* control node: decoder stand-in and its decoupling MIM
.subckt cv_ctl ctl drive vdd vss
Rdrv drive ctl 3k
Xdec ctl vss cap_cmim w=10u l=6u
.ends

* drive of one cell's two sides, with the P side's current split into its quadrature and
* in-phase parts and integrated from t0 on 1 F, so that the last sample gives C and G
.subckt cv_meter bp bn vss vb=0 amp=0.35
Vp sp vss sin({vb} {amp} {fo})
Vn sn vss sin({vb} {-amp} {fo})
Rp sp bp 1
Rn sn bn 1
Bq vss q i=u(time-t0)*v(sp,bp)*cos(6.283185307*fo*time)
Bi vss r i=u(time-t0)*v(sp,bp)*sin(6.283185307*fo*time)
Cq q vss 1
Ci r vss 1
Rq q vss 1e12
Ri r vss 1e12
Bc c_ff vss v=2*v(q)/(t1-t0)/(6.283185307*fo*amp)*1e15
Bg g_us vss v=2*v(r)/(t1-t0)/amp*1e6
.ends

* one case of each orientation: meter, control node and the two sides
.subckt cv_case_a vdd vss vb=0 amp=0.35 ctl=0
Xm bp bn vss cv_meter vb={vb} amp={amp}
Vc dr vss {ctl}
Xc k dr vdd vss cv_ctl
Xp bp k vdd vss cv_side_a
Xn bn k vdd vss cv_side_a
.ends

.subckt cv_case_b vdd vss vb=0 amp=0.35 ctl=0
Xm bp bn vss cv_meter vb={vb} amp={amp}
Vc dr vss {ctl}
Xc k dr vdd vss cv_ctl
Xp bp k vdd vss cv_side_b
Xn bn k vdd vss cv_side_b
.ends

Vdd vdd 0 {vdd}

* cases: orientation, bank bias in tenths of a volt, state, swing (1 or 1.5 times aside)
Xa0hi1 vdd 0 cv_case_a vb=0.0 amp={aside} ctl={vdd}
Xa0hi15 vdd 0 cv_case_a vb=0.0 amp={1.5*aside} ctl={vdd}
Xa0lo1 vdd 0 cv_case_a vb=0.0 amp={aside} ctl=0
Xa0lo15 vdd 0 cv_case_a vb=0.0 amp={1.5*aside} ctl=0
Xa1hi1 vdd 0 cv_case_a vb=0.1 amp={aside} ctl={vdd}
Xa1hi15 vdd 0 cv_case_a vb=0.1 amp={1.5*aside} ctl={vdd}
Xa1lo1 vdd 0 cv_case_a vb=0.1 amp={aside} ctl=0
Xa1lo15 vdd 0 cv_case_a vb=0.1 amp={1.5*aside} ctl=0
Xa2hi1 vdd 0 cv_case_a vb=0.2 amp={aside} ctl={vdd}
Xa2hi15 vdd 0 cv_case_a vb=0.2 amp={1.5*aside} ctl={vdd}
Xa2lo1 vdd 0 cv_case_a vb=0.2 amp={aside} ctl=0
Xa2lo15 vdd 0 cv_case_a vb=0.2 amp={1.5*aside} ctl=0
Xa3hi1 vdd 0 cv_case_a vb=0.3 amp={aside} ctl={vdd}
Xa3hi15 vdd 0 cv_case_a vb=0.3 amp={1.5*aside} ctl={vdd}
Xa3lo1 vdd 0 cv_case_a vb=0.3 amp={aside} ctl=0
Xa3lo15 vdd 0 cv_case_a vb=0.3 amp={1.5*aside} ctl=0
Xb8hi1 vdd 0 cv_case_b vb=0.8 amp={aside} ctl=0
Xb8hi15 vdd 0 cv_case_b vb=0.8 amp={1.5*aside} ctl=0
Xb8lo1 vdd 0 cv_case_b vb=0.8 amp={aside} ctl={vdd}
Xb8lo15 vdd 0 cv_case_b vb=0.8 amp={1.5*aside} ctl={vdd}
Xb9hi1 vdd 0 cv_case_b vb=0.9 amp={aside} ctl=0
Xb9hi15 vdd 0 cv_case_b vb=0.9 amp={1.5*aside} ctl=0
Xb9lo1 vdd 0 cv_case_b vb=0.9 amp={aside} ctl={vdd}
Xb9lo15 vdd 0 cv_case_b vb=0.9 amp={1.5*aside} ctl={vdd}
Xb10hi1 vdd 0 cv_case_b vb=1.0 amp={aside} ctl=0
Xb10hi15 vdd 0 cv_case_b vb=1.0 amp={1.5*aside} ctl=0
Xb10lo1 vdd 0 cv_case_b vb=1.0 amp={aside} ctl={vdd}
Xb10lo15 vdd 0 cv_case_b vb=1.0 amp={1.5*aside} ctl={vdd}

.options reltol=1e-4 method=gear
.csparam t0 = {t0}
.csparam t1 = {t1}

.control
set num_threads=1
tran 0.5p $&t1 0 1p
foreach case a0hi1 a0hi15 a0lo1 a0lo15 a1hi1 a1hi15 a1lo1 a1lo15 a2hi1 a2hi15 a2lo1 a2lo15 a3hi1 a3hi15 a3lo1 a3lo15 b8hi1 b8hi15 b8lo1 b8lo15 b9hi1 b9hi15 b9lo1 b9lo15 b10hi1 b10hi15 b10lo1 b10lo15
  let c_wave = v(x{$case}.xm.c_ff)
  let g_wave = v(x{$case}.xm.g_us)
  let c_end = c_wave[length(c_wave) - 1]
  let g_end = g_wave[length(g_wave) - 1]
  echo "c_{$case}_ff = $&c_end"
  echo "g_{$case}_us = $&g_end"
  meas tran khi_{$case} max v(x{$case}.k) from=$&t0 to=$&t1
  meas tran klo_{$case} min v(x{$case}.k) from=$&t0 to=$&t1
  let k_ripple = (khi_{$case} - klo_{$case}) * 1e3
  echo "k_{$case}_mv = $&k_ripple"
end
.endc

.end
