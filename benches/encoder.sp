encoder: all 256 codes in ascending order, then the wrap from 255 to 0

.param vdd=1.2
.param tcode=2n tedge=100p rsource=1k
.param tfirst=2n
.param tstop={tfirst + 257*tcode}

* supply, 1 ns ramp through 0.5 ohm
Vramp vramp 0 pwl(0 0 1n {vdd})
Rsupply vramp vdd 0.5

* code counter, one bit a source, through the source resistance of the host logic
VD0 d0s 0 pulse(0 {vdd} {tfirst + 1*tcode - tedge/2} {tedge} {tedge} {1*tcode - tedge} {2*tcode})
VD1 d1s 0 pulse(0 {vdd} {tfirst + 2*tcode - tedge/2} {tedge} {tedge} {2*tcode - tedge} {4*tcode})
VD2 d2s 0 pulse(0 {vdd} {tfirst + 4*tcode - tedge/2} {tedge} {tedge} {4*tcode - tedge} {8*tcode})
VD3 d3s 0 pulse(0 {vdd} {tfirst + 8*tcode - tedge/2} {tedge} {tedge} {8*tcode - tedge} {16*tcode})
VD4 d4s 0 pulse(0 {vdd} {tfirst + 16*tcode - tedge/2} {tedge} {tedge} {16*tcode - tedge} {32*tcode})
VD5 d5s 0 pulse(0 {vdd} {tfirst + 32*tcode - tedge/2} {tedge} {tedge} {32*tcode - tedge} {64*tcode})
VD6 d6s 0 pulse(0 {vdd} {tfirst + 64*tcode - tedge/2} {tedge} {tedge} {64*tcode - tedge} {128*tcode})
VD7 d7s 0 pulse(0 {vdd} {tfirst + 128*tcode - tedge/2} {tedge} {tedge} {128*tcode - tedge} {256*tcode})
RD0 d0s d0 {rsource}
RD1 d1s d1 {rsource}
RD2 d2s d2 {rsource}
RD3 d3s d3 {rsource}
RD4 d4s d4 {rsource}
RD5 d5s d5 {rsource}
RD6 d6s d6 {rsource}
RD7 d7s d7 {rsource}

Xenc d0 d1 d2 d3 d4 d5 d6 d7 rf0 rf1 rf2 rf3 rf4 rf5 rf6 rf7 rp0 rp1 rp2 rp3 rp4 rp5 rp6 rp7
+ c0 c1 c2 c3 c4 c5 c6 c7 dh dq vdd 0 encoder

* Decoder inputs on each line: 8 AOI21 or OAI21 inputs of 0.5 um n and 1 um p, about 2.5 fF each.
* The half and quarter lines see one decoder each.
.subckt decoder_inputs line vdd vss fanout=8
XMn vss line vss vss sg13_lv_nmos w={0.5u*fanout} l=0.13u ng={fanout}
XMp vdd line vdd vdd sg13_lv_pmos w={1u*fanout} l=0.13u ng={fanout}
.ends decoder_inputs
XLrf0 rf0 vdd 0 decoder_inputs
XLrf1 rf1 vdd 0 decoder_inputs
XLrf2 rf2 vdd 0 decoder_inputs
XLrf3 rf3 vdd 0 decoder_inputs
XLrf4 rf4 vdd 0 decoder_inputs
XLrf5 rf5 vdd 0 decoder_inputs
XLrf6 rf6 vdd 0 decoder_inputs
XLrf7 rf7 vdd 0 decoder_inputs
XLrp0 rp0 vdd 0 decoder_inputs
XLrp1 rp1 vdd 0 decoder_inputs
XLrp2 rp2 vdd 0 decoder_inputs
XLrp3 rp3 vdd 0 decoder_inputs
XLrp4 rp4 vdd 0 decoder_inputs
XLrp5 rp5 vdd 0 decoder_inputs
XLrp6 rp6 vdd 0 decoder_inputs
XLrp7 rp7 vdd 0 decoder_inputs
XLc0 c0 vdd 0 decoder_inputs
XLc1 c1 vdd 0 decoder_inputs
XLc2 c2 vdd 0 decoder_inputs
XLc3 c3 vdd 0 decoder_inputs
XLc4 c4 vdd 0 decoder_inputs
XLc5 c5 vdd 0 decoder_inputs
XLc6 c6 vdd 0 decoder_inputs
XLc7 c7 vdd 0 decoder_inputs
XLdh dh vdd 0 decoder_inputs fanout=1
XLdq dq vdd 0 decoder_inputs fanout=1

* Line wiring, 25 fF a row or column line (8 cells and the run from the encoder) and 5 fF to the
* half and quarter cells. In the macro these loads sit in the core, beside the lines.
XWrf0 rf0 0 cparasitic c=25f
XWrf1 rf1 0 cparasitic c=25f
XWrf2 rf2 0 cparasitic c=25f
XWrf3 rf3 0 cparasitic c=25f
XWrf4 rf4 0 cparasitic c=25f
XWrf5 rf5 0 cparasitic c=25f
XWrf6 rf6 0 cparasitic c=25f
XWrf7 rf7 0 cparasitic c=25f
XWrp0 rp0 0 cparasitic c=25f
XWrp1 rp1 0 cparasitic c=25f
XWrp2 rp2 0 cparasitic c=25f
XWrp3 rp3 0 cparasitic c=25f
XWrp4 rp4 0 cparasitic c=25f
XWrp5 rp5 0 cparasitic c=25f
XWrp6 rp6 0 cparasitic c=25f
XWrp7 rp7 0 cparasitic c=25f
XWc0 c0 0 cparasitic c=25f
XWc1 c1 0 cparasitic c=25f
XWc2 c2 0 cparasitic c=25f
XWc3 c3 0 cparasitic c=25f
XWc4 c4 0 cparasitic c=25f
XWc5 c5 0 cparasitic c=25f
XWc6 c6 0 cparasitic c=25f
XWc7 c7 0 cparasitic c=25f
XWdh dh 0 cparasitic c=5f
XWdq dq 0 cparasitic c=5f

* 10 ps written, 40 ps at most between the edges: the code edges are breakpoints and the
* truncation-error control takes short steps through each transition
.tran 10p {tstop} 0 40p

.csparam tfirst = {tfirst}
.csparam tcode = {tcode}
.csparam supply = {vdd}

.control
set num_threads=1
option reltol=1e-4 method=gear
save v(d0s) v(d1s) v(d2s) v(d3s) v(d4s) v(d5s) v(d6s) v(d7s)
+ v(rf0) v(rf1) v(rf2) v(rf3) v(rf4) v(rf5) v(rf6) v(rf7)
+ v(rp0) v(rp1) v(rp2) v(rp3) v(rp4) v(rp5) v(rp6) v(rp7)
+ v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(dh) v(dq)
run
set wr_singlescale
set wr_vecnames
option numdgt=9
echo "tfirst = $&tfirst" > encoder_timing.txt
echo "tcode = $&tcode" >> encoder_timing.txt
echo "vdd = $&supply" >> encoder_timing.txt
wrdata encoder.dat v(d0s) v(d1s) v(d2s) v(d3s) v(d4s) v(d5s) v(d6s) v(d7s)
+ v(rf0) v(rf1) v(rf2) v(rf3) v(rf4) v(rf5) v(rf6) v(rf7)
+ v(rp0) v(rp1) v(rp2) v(rp3) v(rp4) v(rp5) v(rp6) v(rp7)
+ v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(dh) v(dq)
.endc

.end
