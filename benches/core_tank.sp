* anavarlc core alone with the coil: tank frequency at code 255

* VG and VB at their operating values at code 255, read from the core bench on the schematic
* (first_code = 0, after the step to 255) at each corner; the corner is told apart by its supply.
.param vg_op={vdd < 1.14 ? 0.239 : vdd > 1.26 ? 0.608 : 0.436}
.param vb_op={vdd < 1.14 ? 0.034 : vdd > 1.26 ? 0.335 : 0.175}

Vsup vdd 0 {vdd}

* code 255: rows 0 to 6 full, row 7 partial from column 7 down to column 1, both LSB cells on
Vhi hi 0 {vdd}
RRF0 hi rf0 1k
RRF1 hi rf1 1k
RRF2 hi rf2 1k
RRF3 hi rf3 1k
RRF4 hi rf4 1k
RRF5 hi rf5 1k
RRF6 hi rf6 1k
RRF7 0 rf7 1k
RRP0 0 rp0 1k
RRP1 0 rp1 1k
RRP2 0 rp2 1k
RRP3 0 rp3 1k
RRP4 0 rp4 1k
RRP5 0 rp5 1k
RRP6 0 rp6 1k
RRP7 hi rp7 1k
RC0 0 c0 1k
RC1 hi c1 1k
RC2 hi c2 1k
RC3 hi c3 1k
RC4 hi c4 1k
RC5 hi c5 1k
RC6 hi c6 1k
RC7 hi c7 1k
RDH hi dh 1k
RDQ hi dq 1k

* amplitude loop output and bank bias, bench side
Vvg vgs 0 {vg_op}
Rvg vgs vg 2k
Vvb vbs 0 {vb_op}
Rvb vbs vb 50

Xcoil p n ct coil
Xcore p n ct vg vb rf0 rf1 rf2 rf3 rf4 rf5 rf6 rf7 rp0 rp1 rp2 rp3 rp4 rp5 rp6 rp7
+ c0 c1 c2 c3 c4 c5 c6 c7 dh dq vdd 0 core

* LO load, 15 fF a side
XloadP p 0 cap_cmim w=3.16u l=3.16u
XloadN n 0 cap_cmim w=3.16u l=3.16u

* Start with 0.3 V a side across the bank, held through the operating point and then let go.
* The kit's MIM model has an inner node, so uic would start every MIM at 0 V and the tank could
* not begin at the regulated swing. A differential hold on P and N would put DC current through
* the coil. This kick starts the tank within a nanosecond and it settles well before the window.
.ic v(xcore.bp)={vb_op+0.3} v(xcore.bn)={vb_op-0.3}
.options reltol=1e-4 method=gear

.control
set num_threads=1
tran 1p 10.5n 0 1p
let vd = v(p) - v(n)
meas tran t_a when vd=0 rise=30
meas tran t_b when vd=0 rise=60
meas tran pk max vd from=8n to=10.5n
let f_ghz = 30 / (t_b - t_a) / 1e9
echo "f_max_ghz = $&f_ghz"
echo "swing_v = $&pk"
.endc

.end
