* anavarlc frequency against the time step: one code, three windows

.include cells/anavarlc.spice

.param tramp=1n
.param tstop={tramp+56n}
.param hi={vdd*(code>127)}

* supply through 0.5 ohm
Vsup vsrc 0 pwl(0 0 {tramp} {vdd})
Rsup vsrc vdd 0.5

* code held from the ramp on, through 100 ohm
VD vcode 0 pwl(0 0 {tramp} {hi})
RD0 vcode d0 100
RD1 vcode d1 100
RD2 vcode d2 100
RD3 vcode d3 100
RD4 vcode d4 100
RD5 vcode d5 100
RD6 vcode d6 100
RD7 vcode d7 100

* test path off
VT vtest 0 0
RT vtest test_en 100
* host bias source, compliance-limited about 0.15 V below VDD
Vhost host 0 pwl(0 0 {tramp} {vdd})
Bhost host ibias i = {ibias} * 0.5 * (1 + tanh((v(host) - v(ibias) - 0.15) / 0.03))

Xdut vdd 0 d0 d1 d2 d3 d4 d5 d6 d7 outp outn test_en ibias divclk anavarlc

* LO load, 15 fF a side
XloadP outp 0 cap_cmim w=3.16u l=3.16u
XloadN outn 0 cap_cmim w=3.16u l=3.16u

* PWL corners every 4 ps from 46 to 50 ns, as in the core bench, and every 1 ps from 51 to 55 ns
* as the reference; the plain 5 ps maximum step holds from 41 to 45 ns
Vfine1 fine1 0 pwl(0 0 1n 0)
Vfine2 fine2 0 pwl(0 0 1n 0)
Rfine1 fine1 0 1k
Rfine2 fine2 0 1k

.ic v(outp)=1m v(outn)=0
.options reltol=1e-4 method=gear
.csparam tstop = {tstop}

.control
set num_threads=1
let index = vector(2002)
let pair = floor(index / 2)
let odd = index - 2 * pair
let level = odd * 1m * (pair - 2 * floor(pair / 2))
let fine = (1 - odd) * (46n + pair * 4p) + level
alter @Vfine1[pwl] = fine
let index = vector(8002)
let pair = floor(index / 2)
let odd = index - 2 * pair
let level = odd * 1m * (pair - 2 * floor(pair / 2))
let fine = (1 - odd) * (51n + pair * 1p) + level
alter @Vfine2[pwl] = fine
tran 2p $&tstop 0 5p uic

let vd = v(outp) - v(outn)
meas tran c5a when vd=0 rise=1 from=41n
meas tran c5b when vd=0 rise=16 from=41n
meas tran c1a when vd=0 rise=1 from=46n
meas tran c1b when vd=0 rise=16 from=46n
meas tran cqa when vd=0 rise=1 from=51n
meas tran cqb when vd=0 rise=16 from=51n
let f_5ps_ghz = 15 / (c5b - c5a) / 1e9
let f_4ps_ghz = 15 / (c1b - c1a) / 1e9
let f_ref_ghz = 15 / (cqb - cqa) / 1e9
let err_5ps_pct = 100 * (f_5ps_ghz / f_ref_ghz - 1)
let err_4ps_pct = 100 * (f_4ps_ghz / f_ref_ghz - 1)
echo "f_5ps_ghz = $&f_5ps_ghz"
echo "f_4ps_ghz = $&f_4ps_ghz"
echo "f_ref_ghz = $&f_ref_ghz"
echo "err_5ps_pct = $&err_5ps_pct"
echo "err_4ps_pct = $&err_4ps_pct"
.endc

.end
