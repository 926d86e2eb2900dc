* amp_loop and gm_bias: swing noise that the loop imposes

* CT and VG at code 149, typical corner
* They are read from the core bench at codes 0 and 255 and interpolated. At slow they are about
* 0.67 and 0.22 V, at fast 0.64 and 0.58 V, so a caller sets both for its own corner and code.
.param ct_level=0.63 vg_level=0.40 a_guess=0.5

* supply and centre tap held
Vdd vdd 0 {vdd}
Vct ct 0 {ct_level}

Xgmb pb nb vdd 0 gm_bias
Xloop p n ct vg pb nb vdd 0 amp_loop
Xvb vb nb vdd 0 vb_buf

* tank at the detector's peak: P at CT + A/2, N at CT - A/2
* A is servoed so that the OTA balances with VG at vg_level. The servo sees VG through a 1 MH,
* 1 F low pass, so it closes at DC only and the loop is open at every offset. A is the DC
* equivalent of the swing, near 0.6 V where the running tank has 0.8 V.
Vamp amp 0 dc 0 ac 1
Lservo vg vg_slow 1meg
Cservo vg_slow 0 1
Bswing swing 0 v=max({a_guess} - 20 * (v(vg_slow) - {vg_level}), 0.05) + v(amp)
Bp p 0 v=v(ct) + 0.5 * v(swing)
Bn n 0 v=v(ct) - 0.5 * v(swing)

* kit resistors alone, against ideal ones of the same value
* At 10 uA rhigh reads 1.1 to 1.3 times its thermal noise, since its 1/f part counts at 1 MHz.
Irhigh 0 rh dc 10u
XrHigh rh 0 0 rhigh w=0.5u l=3u
Rhigh_ideal rh_ideal 0 1k
Irppd 0 rp dc 10u
XrPpd rp 0 0 rppd w=1u l=1.65u
Rppd_ideal rp_ideal 0 1k
Vcheck check 0 dc 0 ac 1
Rcheck_h check rh 1g
Rcheck_hi check rh_ideal 1g
Rcheck_p check rp 1g
Rcheck_pi check rp_ideal 1g

.option sparse
.csparam vg_level = {vg_level}

.control
set num_threads=1
op
let a_dc = v(swing)
let p_dc = v(p)
let pk_dc = v(xloop.pk)
let pr_dc = v(xloop.pr)
let vg_dc = v(vg)
let r_rhigh = v(rh) / 10u
let r_rppd = v(rp) / 10u
echo "a_dc_v = $&a_dc"
echo "p_dc_v = $&p_dc"
echo "pk_dc_v = $&pk_dc"
echo "pr_dc_v = $&pr_dc"
echo "vg_dc_v = $&vg_dc"

* A servo pinned at its 50 mV floor or far from vg_level has no valid operating point.
let servo_vg_error_mv = 1e3 * (vg_dc - vg_level)
echo "servo_vg_error_mv = $&servo_vg_error_mv"
alter rhigh_ideal = $&r_rhigh
alter rppd_ideal = $&r_rppd

* detector gain dPK/dA, open loop
ac dec 1 1e5 1e7
let gain = mag(v(xloop.pk) - v(xloop.pr))
let detector_gain = gain[1]
echo "detector_gain = $&detector_gain"

* swing noise: at the OTA input, and through VG with the OTA's own noise
* The input-referred density is already in volts of swing, because Vamp moves A itself.
noise v(xloop.pk, xloop.pr) vamp dec 1 1e5 1e7
setplot noise1
let ref = inoise_spectrum * 1e9
let ref_100k_nv = ref[0]
let ref_1m_nv = ref[1]
let ref_10m_nv = ref[2]
echo "swing_ref_100k_nv = $&ref_100k_nv"
echo "swing_ref_1m_nv = $&ref_1m_nv"
echo "swing_ref_10m_nv = $&ref_10m_nv"
noise v(vg) vamp dec 1 1e5 1e7
setplot noise3
let loop = inoise_spectrum * 1e9
let loop_100k_nv = loop[0]
let loop_1m_nv = loop[1]
let loop_10m_nv = loop[2]
echo "swing_loop_100k_nv = $&loop_100k_nv"
echo "swing_loop_1m_nv = $&loop_1m_nv"
echo "swing_loop_10m_nv = $&loop_10m_nv"

* kit resistors make thermal noise
noise v(rh) vcheck lin 2 1e6 1.001e6
setplot noise5
let kit_h = onoise_spectrum[0]
noise v(rh_ideal) vcheck lin 2 1e6 1.001e6
setplot noise7
let rhigh_noise_ratio = (noise5.kit_h / onoise_spectrum[0]) ^ 2
noise v(rp) vcheck lin 2 1e6 1.001e6
setplot noise9
let kit_p = onoise_spectrum[0]
noise v(rp_ideal) vcheck lin 2 1e6 1.001e6
setplot noise11
let rppd_noise_ratio = (noise9.kit_p / onoise_spectrum[0]) ^ 2
setplot noise7
echo "rhigh_noise_ratio = $&rhigh_noise_ratio"
setplot noise11
echo "rppd_noise_ratio = $&rppd_noise_ratio"
.endc

.end
