* amp_loop set point: regulated swing against a driven tank, with gm_bias

.param tramp=1n tstop=150n fin=5.5e9 vct=0.7

* supply through 0.5 ohm
Vsup vsrc 0 pwl(0 0 {tramp} {vdd})
Rsup vsrc vdd 0.5

Xgmb pb nb vdd 0 gm_bias
Xloop p n ct vg pb nb vdd 0 amp_loop

* centre tap at the tank's common mode
Vct ct_src 0 {vct}
Rct ct_src ct 5

* tank drive whose amplitude falls as VG rises, as the top source's current does
* The loop settles where the OTA balances, so the law only has to span the set point.
Bamp amp 0 v=0.4 - 0.2 * tanh((v(vg) - 0.45) / 0.15)
Bp drive_p 0 v=v(ct) + v(amp) * sin(6.283185307 * fin * time)
Bn drive_n 0 v=v(ct) - v(amp) * sin(6.283185307 * fin * time)
Rp drive_p p 20
Rn drive_n n 20

.options reltol=1e-4 method=gear
.csparam tstop = {tstop}

.control
set num_threads=1
tran 2p $&tstop 0 5p uic
let tail = tstop - 30n
meas tran amp_final avg v(amp) from=$&tail to=$&tstop
meas tran amp_min min v(amp) from=$&tail to=$&tstop
meas tran amp_max max v(amp) from=$&tail to=$&tstop
meas tran vg_final avg v(vg) from=$&tail to=$&tstop
let swing_v = 2 * amp_final
let swing_ripple_mv = 2e3 * (amp_max - amp_min)
echo "swing_v = $&swing_v"
echo "swing_ripple_mv = $&swing_ripple_mv"
echo "vg_v = $&vg_final"
.endc

.end
