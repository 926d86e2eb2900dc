testpath: tank-side drive through the dividers to DIVCLK

.param vdd=1.2 ibias=50e-6
.param fin=5.5e9 amp=0.25 rsource=150
.param ton=3n tsettle=12n
.param twindow={512/fin}
.param tstop={ton + tsettle + twindow + 1n}

* supply, 1 ns ramp through 0.5 ohm
Vramp vramp 0 pwl(0 0 1n {vdd})
Rsupply vramp vdd 0.5

* separate meters for the CML side and the CMOS side
Vmeter_cml vdd vdd_cml 0
Vmeter_cmos vdd vdd_cmos 0

* host bias source, ibias until the pin comes within about 0.15 V of vdd
Vhost host 0 pwl(0 0 1n {vdd})
Bhost host ibias_host i = {ibias} * 0.5 * (1 + tanh((v(host) - v(ibias_host) - 0.15) / 0.03))
Vmeter_host ibias_host ibias 0

* TEST_EN through 50 ohm, 100 ps edge
Vtest ten_drive 0 pwl(0 0 {ton} 0 {ton + 100p} {vdd})
Rtest ten_drive test_en 50

* tank-like drive, 0.7 V common mode, through the source resistance
Vinp srcp 0 sin(0.7 {amp} {fin} 0 0 0)
Vinn srcn 0 sin(0.7 {amp} {fin} 0 0 180)
Rinp srcp p {rsource}
Rinn srcn n {rsource}

* test path
Xbias vdd_cml 0 ibias test_en nb bias
Xcml vdd_cml 0 p n test_en nb qp qn cml_div2
Xcml2 vdd_cml 0 qp qn nb q4p q4n cml_div2_second
Xconv vdd_cml 0 q4p q4n test_en nb clk1 cml2cmos
Xtspc1 vdd_cmos 0 clk1 test_en clk2 tspc_div2
Xtspc2 vdd_cmos 0 clk2 test_en clk3 tspc_div2
Xbuf vdd_cmos 0 clk3 test_en divclk test_buf

* DIVCLK wire to the counter, about 20 fF, and the counter's clock pin
Xwire divclk 0 cparasitic c=20f
XMload_p load divclk vdd vdd sg13_lv_pmos w=1.12u l=0.13u
XMload_n load divclk 0 0 sg13_lv_nmos w=0.74u l=0.13u

.tran {1/(40*fin)} {tstop} uic

.csparam tfrom = {ton + tsettle}
.csparam tto = {tstop - 1n}
.csparam tenable = {ton}

.control
set num_threads=1
option reltol=1e-4 method=gear
save v(p) v(n) v(qp) v(qn) v(clk1) v(divclk) v(nb) i(Vmeter_cml) i(Vmeter_cmos) i(Vmeter_host)
run

* supply currents in test mode
meas tran i_cml avg i(Vmeter_cml) from=$&tfrom to=$&tto
meas tran i_cmos avg i(Vmeter_cmos) from=$&tfrom to=$&tto
meas tran i_host avg i(Vmeter_host) from=$&tfrom to=$&tto
let i_cml_ma = 1e3 * i_cml
let i_cmos_ma = 1e3 * i_cmos
let i_ibias_ua = 1e6 * i_host
print i_cml_ma i_cmos_ma i_ibias_ua

set wr_singlescale
set wr_vecnames
option numdgt=9
echo "$&tenable $&tfrom $&tto" > window.txt
wrdata testpath.dat v(p) v(n) v(divclk)
wrdata testpath_nodes.dat v(qp) v(qn) v(clk1) v(nb)
.endc

.end
