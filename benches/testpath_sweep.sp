testpath_sweep: test path under a chirped input from below 4.4 GHz to above 7.0 GHz

.param vdd=1.2 ibias=50e-6
.param amp=0.25 rsource=150
.param f_low=4.3e9 f_high=7.1e9 f_first=4.4e9 f_last=7.0e9
.param ton=3n t_sweep=15n sweep_time=200n
.param rate={(f_high - f_low) / sweep_time}
.param t_end_sweep={t_sweep + sweep_time}
.param tstop={t_end_sweep + 4n}

* supply, 1 ns ramp through 0.5 ohm
Vramp vramp 0 pwl(0 0 1n {vdd})
Rsupply vramp vdd 0.5

* host bias source, ibias until the pin comes within about 0.15 V of vdd
Vhost host 0 pwl(0 0 1n {vdd})
Bhost host ibias i = {ibias} * 0.5 * (1 + tanh((v(host) - v(ibias) - 0.15) / 0.03))

* TEST_EN through 50 ohm, 100 ps edge
Vtest ten_drive 0 pwl(0 0 {ton} 0 {ton + 100p} {vdd})
Rtest ten_drive test_en 50

* chirped tank-like drive: f_low until t_sweep, a linear ramp to f_high, then f_high
Bphase phase 0 v = {f_low} * time + {0.5 * rate} * ((time - {t_sweep}) * (time - {t_sweep}) * u(time - {t_sweep})
+ - (time - {t_end_sweep}) * (time - {t_end_sweep}) * u(time - {t_end_sweep}))
Binp srcp 0 v = 0.7 + {amp} * sin(6.283185307179586 * v(phase))
Binn srcn 0 v = 0.7 - {amp} * sin(6.283185307179586 * v(phase))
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

* 20 points a cycle at f_high at most (7 ps); 40 gave the same periods and deviations to 0.001
* cycle at 1.6 times the CPU time (doc/notes/core-extracted-runtime.md)
.tran {1/(20*f_high)} {tstop} uic

* judged from where the input passes f_first to where it passes f_last
.csparam t_enable = {ton}
.csparam t_from = {t_sweep + (f_first - f_low) / rate}
.csparam t_to = {t_sweep + (f_last - f_low) / rate}
.csparam f_first = {f_first}
.csparam f_last = {f_last}

.control
set num_threads=1
option reltol=1e-4 method=gear
save v(p) v(n) v(divclk)
run

set wr_singlescale
set wr_vecnames
option numdgt=9
echo "t_enable = $&t_enable" > sweep.txt
echo "t_from = $&t_from" >> sweep.txt
echo "t_to = $&t_to" >> sweep.txt
echo "f_first = $&f_first" >> sweep.txt
echo "f_last = $&f_last" >> sweep.txt
wrdata testpath_sweep.dat v(p) v(n) v(divclk)
.endc

.end
