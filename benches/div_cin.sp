divider input capacitance with TEST_EN low and high

.param vdd=1.2 ibias=50e-6
.param fin=5.5e9 amp=0.4 rsource=150
.param toff_start=10n ton_edge=22n ton_start=40n
.param twindow={50/fin}
.param tstop={ton_start + twindow + 1n}

* supply, 1 ns ramp through 0.5 ohm
Vramp vramp 0 pwl(0 0 1n {vdd})
Rsupply vramp vdd 0.5

* host bias source, ibias until the pin comes within about 0.15 V of vdd
Vhost host 0 pwl(0 0 1n {vdd})
Bhost host ibias i = {ibias} * 0.5 * (1 + tanh((v(host) - v(ibias) - 0.15) / 0.03))

* TEST_EN through 50 ohm, 100 ps edge
Vtest ten_drive 0 pwl(0 0 {ton_edge} 0 {ton_edge + 100p} {vdd})
Rtest ten_drive test_en 50

* tank-like drive at the tank's swing, with meters at the pins
Vinp srcp 0 sin(0.7 {amp} {fin} 0 0 0)
Vinn srcn 0 sin(0.7 {amp} {fin} 0 0 180)
Rinp srcp p_meter {rsource}
Rinn srcn n_meter {rsource}
Vmeter_p p_meter p 0
Vmeter_n n_meter n 0

* test path
Xbias vdd 0 ibias test_en nb bias
Xcml vdd 0 p n test_en nb qp qn cml_div2
Xcml2 vdd 0 qp qn nb q4p q4n cml_div2_second
Xconv vdd 0 q4p q4n test_en nb clk1 cml2cmos
Xtspc1 vdd 0 clk1 test_en clk2 tspc_div2
Xtspc2 vdd 0 clk2 test_en clk3 tspc_div2
Xbuf vdd 0 clk3 test_en divclk test_buf
Xwire divclk 0 cparasitic c=20f

.tran {1/(40*fin)} {tstop} uic

.csparam omega = {6.283185307*fin}
.csparam off_from = {toff_start}
.csparam off_to = {toff_start + twindow}
.csparam on_from = {ton_start}
.csparam on_to = {ton_start + twindow}

.control
set num_threads=1
option reltol=1e-4 method=gear
save v(p) v(n) i(Vmeter_p) i(Vmeter_n)
run

* fundamental of pin voltage and current over whole cycles
let cosine = cos(omega * time)
let sine = sin(omega * time)
let vpc = v(p) * cosine
let vps = v(p) * sine
let ipc = i(Vmeter_p) * cosine
let ips = i(Vmeter_p) * sine
let vnc = v(n) * cosine
let vns = v(n) * sine
let inc = i(Vmeter_n) * cosine
let ins = i(Vmeter_n) * sine
meas tran vpc_off integ vpc from=$&off_from to=$&off_to
meas tran vps_off integ vps from=$&off_from to=$&off_to
meas tran ipc_off integ ipc from=$&off_from to=$&off_to
meas tran ips_off integ ips from=$&off_from to=$&off_to
meas tran vnc_off integ vnc from=$&off_from to=$&off_to
meas tran vns_off integ vns from=$&off_from to=$&off_to
meas tran inc_off integ inc from=$&off_from to=$&off_to
meas tran ins_off integ ins from=$&off_from to=$&off_to
meas tran vpc_on integ vpc from=$&on_from to=$&on_to
meas tran vps_on integ vps from=$&on_from to=$&on_to
meas tran ipc_on integ ipc from=$&on_from to=$&on_to
meas tran ips_on integ ips from=$&on_from to=$&on_to
meas tran vnc_on integ vnc from=$&on_from to=$&on_to
meas tran vns_on integ vns from=$&on_from to=$&on_to
meas tran inc_on integ inc from=$&on_from to=$&on_to
meas tran ins_on integ ins from=$&on_from to=$&on_to

* With v = vc cos(wt) + vs sin(wt) and i alike, C = Im(I/V)/w = (vs*ic - vc*is)/(vc^2 + vs^2)/w.
let cin_p_off_ff = 1e15 * (vps_off*ipc_off - vpc_off*ips_off) / (vpc_off^2 + vps_off^2) / omega
let cin_p_on_ff = 1e15 * (vps_on*ipc_on - vpc_on*ips_on) / (vpc_on^2 + vps_on^2) / omega
let cin_n_off_ff = 1e15 * (vns_off*inc_off - vnc_off*ins_off) / (vnc_off^2 + vns_off^2) / omega
let cin_n_on_ff = 1e15 * (vns_on*inc_on - vnc_on*ins_on) / (vnc_on^2 + vns_on^2) / omega
let cin_on_ff = 0.5 * (cin_p_on_ff + cin_n_on_ff)
let cin_off_ff = 0.5 * (cin_p_off_ff + cin_n_off_ff)
let cin_diff_ff = cin_on_ff - cin_off_ff
print cin_p_on_ff cin_p_off_ff cin_n_on_ff cin_n_off_ff
print cin_on_ff cin_off_ff cin_diff_ff
.endc

.end
