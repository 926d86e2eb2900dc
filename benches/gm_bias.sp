* gm_bias from power-up

.param tramp=1n
.param tstop=30n

* supply through 0.5 ohm
Vsup vsrc 0 pwl(0 0 {tramp} {vdd})
Rsup vsrc vdd 0.5

Xgmb pb nb vdd 0 gm_bias

* second copy started in the zero-current state, PB at VDD and NB at 0 on a settled supply
* The ramp alone starts the first copy, because PB starts at 0 V and lags the supply, so only
* this copy shows whether the start-up device works.
Vsup2 vsrc2 0 {vdd}
Rsup2 vsrc2 vdd2 0.5
Xgmb2 pb2 nb2 vdd2 0 gm_bias
XloadQ m2 pb2 vdd2 vdd2 sg13_lv_pmos w=2u l=0.5u
.ic v(pb2)={vdd}
Vm2 m2 m2d 0
XloadQd m2d m2d 0 0 sg13_lv_nmos w=1u l=0.5u

* loads: the mirrors that amp_loop and vb_buf hang on PB and NB
XloadP1 m1 pb vdd vdd sg13_lv_pmos w=2u l=0.5u
Vm m1 m1d 0
XloadP1d m1d m1d 0 0 sg13_lv_nmos w=1u l=0.5u
XloadP2 s2 pb vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
XloadR s2 0 0 rppd w=1u l=19u
XloadN1 vdd nb d1 0 sg13_lv_nmos w=8u l=0.5u ng=4
XloadN1r d1 0 0 rppd w=1u l=10u

.options reltol=1e-4 method=gear
.csparam tramp = {tramp}
.csparam tstop = {tstop}

.control
set num_threads=1
tran 5p $&tstop 0 20p uic
let ib = i(vm)
let ib2 = i(vm2)
meas tran i_final avg ib from=25n to=30n
meas tran i_final2 avg ib2 from=25n to=30n
meas tran su_v avg v(xgmb.su) from=25n to=30n

* A reference stuck at zero must fail here, so the threshold never drops below 5 uA.
let i_least = 5e-6
let thr = 0.9 * (i_final gt i_least ? i_final : i_least)
let thr2 = 0.9 * (i_final2 gt i_least ? i_final2 : i_least)
let reached = (ib ge thr) * (time gt 2e-10)
let reached2 = (ib2 ge thr2) * (time gt 2e-10)
let tb = time * reached + 1 * (1 - reached)
let tb2 = time * reached2 + 1 * (1 - reached2)
let t_ramp_ns = (vecmin(tb) - tramp) * 1e9
let t_zero_ns = vecmin(tb2) * 1e9
let t_bias_ns = t_ramp_ns gt t_zero_ns ? t_ramp_ns : t_zero_ns
let i_bias_ua = i_final * 1e6
let i_zero_ua = i_final2 * 1e6
echo "t_ramp_ns = $&t_ramp_ns"
echo "t_zero_ns = $&t_zero_ns"
echo "t_bias_ns = $&t_bias_ns"
echo "i_bias_ua = $&i_bias_ua"
echo "i_zero_ua = $&i_zero_ua"
echo "su_v = $&su_v"
.endc

.end
