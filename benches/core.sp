* anavarlc core bench: power-up, code step and test-mode toggle

.include cells/anavarlc.spice

.param tramp=1n
.param tstep={tramp+50n}
.param ttest={tstep+61n}
.param tstop={ttest+13n}
.param last_code={255-first_code}

* supply through 0.5 ohm
Vsup vsrc 0 pwl(0 0 {tramp} {vdd})
Rsup vsrc vdd 0.5

* code inputs through 100 ohm, 100 ps edges
.param hi0={vdd*(first_code>127)}
.param hi1={vdd*(last_code>127)}
VD vcode 0 pwl(0 0 {tramp} {hi0} {tstep} {hi0} {tstep+100p} {hi1})
RD0 vcode d0 100
RD1 vcode d1 100
RD2 vcode d2 100
RD3 vcode d3 100
RD4 vcode d4 100
RD5 vcode d5 100
RD6 vcode d6 100
RD7 vcode d7 100

* test enable, raised after the step has settled
VT vtest 0 pwl(0 0 {ttest} 0 {ttest+100p} {vdd})
RT vtest test_en 100

* divider bias from the host, compliance-limited about 0.15 V below VDD
Vhost host 0 pwl(0 0 {tramp} {vdd})
Bhost host ibias i = {ibias} * 0.5 * (1 + tanh((v(host) - v(ibias) - 0.15) / 0.03))

Xdut vdd 0 d0 d1 d2 d3 d4 d5 d6 d7 outp outn test_en ibias divclk anavarlc

* LO load, 15 fF a side
XloadP outp 0 cap_cmim w=3.16u l=3.16u
XloadN outn 0 cap_cmim w=3.16u l=3.16u

* pair replica at full start-up current, for gm and gds
* Same sizes as the core's pair and top source, with the top source's gate at VSS.
Vrep vrep 0 {vdd}
XrepTop cm 0 vrep vrep sg13_lv_pmos w=90u l=0.13u ng=30
XrepP cm cm 0 0 sg13_lv_nmos w=32u l=0.13u ng=16
XrepN cm cm 0 0 sg13_lv_nmos w=32u l=0.13u ng=16
Bcm c0 0 v=v(cm)
Bcg c1 0 v=v(cm)+5m
Vza c0 da 0
Xa da c0 0 0 sg13_lv_nmos w=32u l=0.13u ng=16
Vzb c0 db 0
Xb db c1 0 0 sg13_lv_nmos w=32u l=0.13u ng=16
Vzc c1 dc 0
Xc dc c0 0 0 sg13_lv_nmos w=32u l=0.13u ng=16
.meas tran pair_vcm find v(cm) at=5n
.meas tran pair_ia find i(Vza) at=5n
.meas tran pair_ib find i(Vzb) at=5n
.meas tran pair_ic find i(Vzc) at=5n

* fine time points in the two frequency windows
* The tank reads about 1 % low at the 5 ps maximum step. A PWL corner every 4 ps in each 3 ns
* window cuts the step after every corner, about 1 ps on average, and the rest of the run keeps
* its 5 ps. Corners every 1 ps cost four time points each and doubled the run.
.param tfine1={tstep-5n}
.param tfine2={ttest-4n}
Vfine1 fine1 0 pwl(0 0 1n 0)
Vfine2 fine2 0 pwl(0 0 1n 0)
Rfine1 fine1 0 1k
Rfine2 fine2 0 1k

.ic v(outp)=1m v(outn)=0
.options reltol=1e-4 method=gear

.csparam tramp = {tramp}
.csparam tstep = {tstep}
.csparam ttest = {ttest}
.csparam tstop = {tstop}
.csparam first = {first_code}
.csparam tfine1 = {tfine1}
.csparam tfine2 = {tfine2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
let index = vector(1502)
let pair = floor(index / 2)
let odd = index - 2 * pair
let corner = (1 - odd) * pair * 4p + odd * 1m * (pair - 2 * floor(pair / 2))
let fine = (1 - odd) * $&tfine1 + corner
alter @Vfine1[pwl] = fine
let fine = (1 - odd) * $&tfine2 + corner
alter @Vfine2[pwl] = fine
* Only what the post reads: the run would otherwise keep every node of the extracted core
save v(outp) v(outn) v(vdd) i(Vsup) v(xdut.ct) v(xdut.vg) v(xdut.vb) v(xdut.xcore.bp)
+ v(xdut.xcore.bn) v(xdut.xgmb.rs) v(cm) i(Vza) i(Vzb) i(Vzc)
tran 2p $&tstop 0 5p uic
wrdata core_wave.txt v(outp) v(outn) v(vdd) i(Vsup) v(xdut.ct) v(xdut.vg) v(xdut.vb) v(xdut.xcore.bp) v(xdut.xcore.bn) v(xdut.xgmb.rs)
echo "tramp_ns = $&tramp"
echo "first_code = $&first"
.endc

.end
