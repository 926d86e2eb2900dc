tester_demo: van der Pol model of the tank, divided by 16, counted by the counter in d_cosim

* meas/tester_demo.py writes this deck into its run folder with $ROOT filled in, and the
* parameter file beside it (c g g1 g3 of the code, wsel, sck_on)
.include $ROOT/cells/coil.spice
.include tester_demo_params.sp

.param vdd=1.2 tedge=100p
.param tref=20n tref_first=2n tstart=1n
.param cycles={4*2**min(wsel, 8)}
* START is taken on the first REFCLK edge, the window opens on the third and DONE rises
* cycles + 1 edges after that
.param topen={tref_first + 2*tref}
.param tdone={topen + (cycles + 1)*tref}
.param tsck={tdone + 100n} tsck_period={16*tref}
.param tstop={sck_on > 0 ? tsck + 13.5*tsck_period + 20n : tdone + 5n}

* tank: the model across P and N with the project's coil; the model is differential, so the
* centre tap is simply grounded
Xcoil p n 0 coil
Ntank p n dco c={c} g={g} g1={g1} g3={g3}
.model dco anavarlc_dco

* tank made digital and divided by 16 in XSPICE, in place of the test path
atank [%vd(p n)] [dtank] tank_adc
.model tank_adc adc_bridge(in_low=0 in_high=0 rise_delay=10p fall_delay=10p)
adiv dtank ddivclk div16
.model div16 d_fdiv(div_factor=16 high_cycles=8 i_count=0 rise_delay=10p fall_delay=10p)

* tester: REFCLK 50 MHz, RST_N, START, WSEL and SCK through 50 ohm with 100 ps edges
.param wb0={wsel - 2*floor(wsel/2)}
.param wb1={floor(wsel/2) - 2*floor(wsel/4)}
.param wb2={floor(wsel/4) - 2*floor(wsel/8)}
.param wb3={floor(wsel/8) - 2*floor(wsel/16)}
VREF refs 0 pulse(0 {vdd} {tref_first - tedge/2} {tedge} {tedge} {tref/2 - tedge} {tref})
RREF refs refclk 50
* RST_N is pulsed after time 0, because d_cosim passes on no event at time 0
VRST rsts 0 pwl(0 {vdd} 0.2n {vdd} {0.2n + tedge} 0 0.6n 0 {0.6n + tedge} {vdd})
RRST rsts rst_n 50
VSTART starts 0 pwl(0 0 {tstart - tedge/2} 0 {tstart + tedge/2} {vdd})
RSTART starts start 50
VW0 w0s 0 {vdd*wb0}
VW1 w1s 0 {vdd*wb1}
VW2 w2s 0 {vdd*wb2}
VW3 w3s 0 {vdd*wb3}
RW0 w0s wsel0 50
RW1 w1s wsel1 50
RW2 w2s wsel2 50
RW3 w3s wsel3 50
VSCK scks 0 pulse(0 {vdd*sck_on} {tsck - tedge/2} {tedge} {tedge} {tsck_period/2 - tedge} {tsck_period})
RSCK scks sck 50

* counter
aadc [refclk rst_n start wsel3 wsel2 wsel1 wsel0 sck]
+ [drefclk drst_n dstart dwsel3 dwsel2 dwsel1 dwsel0 dsck] tester_adc
.model tester_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
acounter [drefclk drst_n dstart dwsel3 dwsel2 dwsel1 dwsel0 dsck ddivclk]
+ [dsdo ddone dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] counter_rtl
.model counter_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/counter.vvp"] delay=10p

* 1 mV start-up kick across the tank
.ic v(p)=1m v(n)=0

.csparam tref = {tref}
.csparam tstart = {tstart}
.csparam topen = {topen}
.csparam tdone = {tdone}
.csparam tstop = {tstop}
.csparam tpause = {tdone + 2n}

.control
pre_osdi $ROOT/build/model/anavarlc_dco.osdi
set num_threads=1
option reltol=1e-4 method=gear
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(p) v(n)
* The tank is written up to just after DONE only. The run is paused there and resumed for the
* shift-out, which would otherwise make the file four times larger. A start time on tran would
* drop the digital events before it from eprvcd as well.
stop when time > $&tpause
tran 2p $&tstop 0 2p uic
wrdata tester_demo.dat v(p,n)
delete all
resume
eprvcd drefclk dstart dsck ddivclk ddone dsdo dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 > tester_demo.vcd
echo "tref = $&tref" > tester_demo_settings.txt
echo "tstart = $&tstart" >> tester_demo_settings.txt
echo "tstop = $&tstop" >> tester_demo_settings.txt
echo "topen = $&topen" >> tester_demo_settings.txt
echo "tdone = $&tdone" >> tester_demo_settings.txt
.endc

.end
