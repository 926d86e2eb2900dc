testpath_idle: test-path current with TEST_EN low, input still swinging

.param vdd=1.2 ibias=50e-6
.param fin=5.5e9 amp=0.4 rsource=150
.param ton=3n toff=40n tidle=2u
.param tstop={toff + tidle}

* supply, 1 ns ramp through 0.5 ohm
Vramp vramp 0 pwl(0 0 1n {vdd})
Rsupply vramp vdd_meter 0.5
Vmeter vdd_meter vdd 0

* host bias source, ibias until the pin comes within about 0.15 V of vdd
Vhost host 0 pwl(0 0 1n {vdd})
Bhost host ibias_host i = {ibias} * 0.5 * (1 + tanh((v(host) - v(ibias_host) - 0.15) / 0.03))
Vmeter_host ibias_host ibias 0

* TEST_EN through 50 ohm, 100 ps edges: the dividers run, then stop for tidle
Vtest ten_drive 0 pwl(0 0 {ton} 0 {ton + 100p} {vdd} {toff} {vdd} {toff + 100p} 0)
Rtest ten_drive test_en 50

* tank at its regulated swing
Vinp srcp 0 sin(0.7 {amp} {fin} 0 0 0)
Vinn srcn 0 sin(0.7 {amp} {fin} 0 0 180)
Rinp srcp p {rsource}
Rinn srcn n {rsource}

* test path
Xbias vdd 0 ibias test_en nb bias
Xcml vdd 0 p n test_en nb qp qn cml_div2
Xcml2 vdd 0 qp qn nb q4p q4n cml_div2_second
Xconv vdd 0 q4p q4n test_en nb clk1 cml2cmos
Xtspc1 vdd 0 clk1 test_en clk2 tspc_div2
Xtspc2 vdd 0 clk2 test_en clk3 tspc_div2
Xbuf vdd 0 clk3 test_en divclk test_buf

* DIVCLK wire to the counter, about 20 fF, and the counter's clock pin
Xwire divclk 0 cparasitic c=20f
XMload_p load divclk vdd vdd sg13_lv_pmos w=1.12u l=0.13u
XMload_n load divclk 0 0 sg13_lv_nmos w=0.74u l=0.13u

.tran {1/(20*fin)} {tstop} uic

.csparam on_from = {toff - 20n}
.csparam on_to = {toff - 1n}
.csparam off_from = {tstop - 100n}
.csparam off_to = {tstop}

.control
set num_threads=1
option reltol=1e-4 method=gear
save i(Vmeter) i(Vmeter_host) v(divclk)
run

* the last 100 ns of the idle time, and the running divider before it for comparison
meas tran i_vdd_off avg i(Vmeter) from=$&off_from to=$&off_to
meas tran i_host_off avg i(Vmeter_host) from=$&off_from to=$&off_to
meas tran i_vdd_on avg i(Vmeter) from=$&on_from to=$&on_to
meas tran divclk_off_max max v(divclk) from=$&off_from to=$&off_to
let i_vdd_off_ua = 1e6 * i_vdd_off
let i_ibias_off_ua = 1e6 * i_host_off
let i_off_ua = i_vdd_off_ua + i_ibias_off_ua
let i_on_ma = 1e3 * i_vdd_on
print i_off_ua i_vdd_off_ua i_ibias_off_ua i_on_ma
.endc

.end
