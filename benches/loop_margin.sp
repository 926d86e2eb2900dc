* anavarlc amplitude loop margin: small current step into VG after the swing has settled

.include cells/anavarlc.spice

.param istep=4u
.param tramp=1n
.param tsettle=80n
.param tstep={tramp+tsettle}
.param tstop={tstep+30n}

* supply through 0.5 ohm
Vsup vsrc 0 pwl(0 0 {tramp} {vdd})
Rsup vsrc vdd 0.5

* code through 100 ohm, held from power-up
.param b0={code-2*floor(code/2)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)}
.param b5={floor(code/32)-2*floor(code/64)}
.param b6={floor(code/64)-2*floor(code/128)}
.param b7={floor(code/128)-2*floor(code/256)}
VD0 d0s 0 pwl(0 0 {tramp} {vdd*b0})
VD1 d1s 0 pwl(0 0 {tramp} {vdd*b1})
VD2 d2s 0 pwl(0 0 {tramp} {vdd*b2})
VD3 d3s 0 pwl(0 0 {tramp} {vdd*b3})
VD4 d4s 0 pwl(0 0 {tramp} {vdd*b4})
VD5 d5s 0 pwl(0 0 {tramp} {vdd*b5})
VD6 d6s 0 pwl(0 0 {tramp} {vdd*b6})
VD7 d7s 0 pwl(0 0 {tramp} {vdd*b7})
RD0 d0s d0 100
RD1 d1s d1 100
RD2 d2s d2 100
RD3 d3s d3 100
RD4 d4s d4 100
RD5 d5s d5 100
RD6 d6s d6 100
RD7 d7s d7 100

* test mode off
RT test_en 0 100

* divider bias from the host, compliance-limited about 0.15 V below VDD
Vhost host 0 pwl(0 0 {tramp} {vdd})
Bhost host ibias i = {ibias} * 0.5 * (1 + tanh((v(host) - v(ibias) - 0.15) / 0.03))

Xdut vdd 0 d0 d1 d2 d3 d4 d5 d6 d7 outp outn test_en ibias divclk anavarlc

* LO load, 15 fF a side
XloadP outp 0 cap_cmim w=3.16u l=3.16u
XloadN outn 0 cap_cmim w=3.16u l=3.16u

* loop disturbance
* A current step into the OTA's output node, so PK - PR answers with T / (1 + T) of the loop
* and no set-point filter sits in front of it.
Iinj 0 xdut.vg pwl(0 0 {tstep} 0 {tstep+100p} {istep})

.ic v(outp)=1m v(outn)=0
.options reltol=1e-4 method=gear

.csparam tstep = {tstep}
.csparam tstop = {tstop}
.csparam istep = {istep}
.csparam code = {code}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 2p $&tstop 0 5p uic
wrdata loop_wave.txt v(outp) v(outn) v(xdut.vg) v(xdut.xloop.pk) v(xdut.xloop.pr) v(xdut.xloop.ps) v(xdut.ct)
echo "code = $&code"
echo "t_step = $&tstep"
echo "i_step = $&istep"
.endc

.end
