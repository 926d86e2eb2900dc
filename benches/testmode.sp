testmode: whole macro in test mode with the counter in d_cosim, 4-cycle window

.include cells/anavarlc.spice

.param vdd=1.2 ibias=50e-6 code=128
.param tramp=1n tedge=100p
.param tref=20n tref_first=2n
.param tstart=1n
* START is taken on the first REFCLK edge, the window opens on the third and DONE rises on the
* eighth (two to synchronise, four of window, one to DONE)
.param tdone={tref_first + 7*tref}
.param tstop={tdone + 1.5n}

* supply, 1 ns ramp through 0.5 ohm, metered at the macro
Vramp vramp 0 pwl(0 0 {tramp} {vdd})
Rsupply vramp vdd_meter 0.5
Vmeter vdd_meter vdd 0

* host bias source, {ibias} into the pin up to a compliance of vdd
Vhost host 0 pwl(0 0 {tramp} {vdd})
Bhost host ibias_host i = {ibias} * 0.5 * (1 + tanh((v(host) - v(ibias_host) - 0.15) / 0.03))
Vmeter_ibias ibias_host ibias 0

* code and TEST_EN from host logic through 1 kohm, rising with the supply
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
RD0 d0s d0 1k
RD1 d1s d1 1k
RD2 d2s d2 1k
RD3 d3s d3 1k
RD4 d4s d4 1k
RD5 d5s d5 1k
RD6 d6s d6 1k
RD7 d7s d7 1k
VTEST tens 0 pwl(0 0 {tramp} {vdd})
RTEST tens test_en 1k

Xdut vdd 0 d0 d1 d2 d3 d4 d5 d6 d7 outp outn test_en ibias divclk anavarlc

* LO load, 15 fF a side
XloadP outp 0 cap_cmim w=3.16u l=3.16u
XloadN outn 0 cap_cmim w=3.16u l=3.16u

* DIVCLK wire to the counter, about 20 fF, and the counter's clock pin, supplied ahead of the meter
Xwire divclk 0 cparasitic c=20f
XMclkp clkpin divclk vdd_meter vdd_meter sg13_lv_pmos w=1.12u l=0.13u
XMclkn clkpin divclk 0 0 sg13_lv_nmos w=0.74u l=0.13u

* tester: REFCLK 50 MHz, RST_N, START, WSEL = 0 and SCK through 50 ohm with 100 ps edges
VREF refs 0 pulse(0 {vdd} {tref_first - tedge/2} {tedge} {tedge} {tref/2 - tedge} {tref})
RREF refs refclk 50
* RST_N is pulsed after time 0, because d_cosim passes on no event at time 0
VRST rsts 0 pwl(0 {vdd} 0.2n {vdd} {0.2n + tedge} 0 0.6n 0 {0.6n + tedge} {vdd})
RRST rsts rst_n 50
VSTART starts 0 pwl(0 0 {tstart - tedge/2} 0 {tstart + tedge/2} {vdd})
RSTART starts start 50
RWSEL wsel 0 50
RSCK sck 0 50
Xpins refclk 0 cparasitic c=10f

* counter
aadc [refclk rst_n start wsel wsel wsel wsel sck divclk]
+ [drefclk drst_n dstart dwsel3 dwsel2 dwsel1 dwsel0 dsck ddivclk] tester_adc
.model tester_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
acounter [drefclk drst_n dstart dwsel3 dwsel2 dwsel1 dwsel0 dsck ddivclk]
+ [dsdo ddone dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] counter_rtl
.model counter_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/counter.vvp"] delay=10p
adac [ddone dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0]
+ [done c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] counter_dac
.model counter_dac dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

* 1 mV start-up kick across the tank
.ic v(outp)=1m v(outn)=0

.csparam tstop = {tstop}
.csparam supply = {vdd}
.csparam tramp = {tramp}
.csparam tstart = {tstart}
.csparam tref = {tref}

.control
set num_threads=1
* reltol 3e-4 rather than the usual 1e-4 keeps code 255 under 12 minutes (15.3 to 10.8 min at
* tt). The tank frequency moves by about 1 %, but the count and f come from the same waveform.
option reltol=3e-4 method=gear
* XSPICE lowers trtol from 7 to 1 for the whole circuit when A devices are present. The bridges
* and d_cosim put breakpoints at their own events, so we keep the 7 of the other decks.
set xtrtol=7
save v(outp) v(outn) v(divclk) v(refclk) v(start) v(done) v(vdd) v(ibias) i(Vmeter) i(Vmeter_ibias)
+ v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10) v(c11) v(c12) v(c13)
tran 2p $&tstop 0 5p uic
set wr_singlescale
set wr_vecnames
option numdgt=9
echo "vdd = $&supply" > testmode_settings.txt
echo "tramp = $&tramp" >> testmode_settings.txt
echo "tstart = $&tstart" >> testmode_settings.txt
echo "tref = $&tref" >> testmode_settings.txt
echo "window_cycles = 4" >> testmode_settings.txt
wrdata testmode.dat v(outp) v(outn) v(divclk) v(refclk) v(start) v(done) v(vdd) v(ibias) i(Vmeter) i(Vmeter_ibias)
+ v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10) v(c11) v(c12) v(c13)
.endc

.end
