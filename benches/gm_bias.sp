* gm_bias from power-up

.param tramp=1n
.param tstop=30n

* supply through 0.5 ohm
Vsup vsrc 0 pwl(0 0 {tramp} {vdd})
Rsup vsrc vdd 0.5

Xgmb pb nb vdd 0 gm_bias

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
meas tran i_final avg ib from=25n to=30n
* A reference stuck at zero must fail here, so the threshold never drops below 5 uA.
let i_least = 5e-6
let thr = 0.9 * (i_final gt i_least ? i_final : i_least)
let reached = ib ge thr
let tb = time * reached + 1 * (1 - reached)
let t_bias_ns = (vecmin(tb) - tramp) * 1e9
let i_bias_ua = i_final * 1e6
echo "t_bias_ns = $&t_bias_ns"
echo "i_bias_ua = $&i_bias_ua"


.endc

.end
