* CML to CMOS converter

.subckt cml2cmos VDD VSS INP INN TEST_EN NB OUT

* enable inverter
XMPE ENB TEST_EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMNE ENB TEST_EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* tail, 3 times the bias diode (about 150 uA at tt)
XMT T NB VSS VSS sg13_lv_nmos w=3u l=0.13u ng=3

* input pair and mirror load
* The pair is small because it loads the second divider. With 6 um the divider's swing fell to
* 0.17 V at 1.75 GHz and the chain stopped at 7.2 GHz at slow; with 3 um it runs to 8.1 GHz.
XMA1 XD INP T VSS sg13_lv_nmos w=3u l=0.13u ng=3
XMA2 XO INN T VSS sg13_lv_nmos w=3u l=0.13u ng=3
XMP1 XD XD VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2
XMP2 XO XD VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2

* XO would float with the tail off, so it is held high, which also holds OUT low
XMZ XO TEST_EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* output inverters, fanout of about 2 from a light load on XO to the first TSPC's clock
XMP3 X1 XO VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XMN3 X1 XO VSS VSS sg13_lv_nmos w=1u l=0.13u
XMP4 X2 X1 VDD VDD sg13_lv_pmos w=3.5u l=0.13u ng=2
XMN4 X2 X1 VSS VSS sg13_lv_nmos w=2u l=0.13u
XMP5 OUT X2 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=3
XMN5 OUT X2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2

* wire loads, estimated
XwXD XD VSS cparasitic c=3f
XwXO XO VSS cparasitic c=3f
XwX1 X1 VSS cparasitic c=2f
XwX2 X2 VSS cparasitic c=2f
XwOUT OUT VSS cparasitic c=3f

.ends cml2cmos
