* Test-path bias: IBIAS diode and the mirror gate NB

.subckt bias VDD VSS IBIAS TEST_EN NB

* enable inverter
XMPE ENB TEST_EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMNE ENB TEST_EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* diode, NB about 0.71 V at 50 uA (tt) and 0.77 V at 40 uA (slow)
* Same length as the CML clock devices and the converter tail, which are 3.5 and 6 times its width.
XMD IBIAS NB VSS VSS sg13_lv_nmos w=1u l=0.13u

* The gate is tied to the drain through a transmission gate rather than a series switch, so
* the pin needs no more than Vgs and TEST_EN = 0 can still cut the diode.
XMTN IBIAS TEST_EN NB VSS sg13_lv_nmos w=0.5u l=0.13u
XMTP IBIAS ENB NB VDD sg13_lv_pmos w=0.5u l=0.13u

* mirror gate clamp
XMCL NB ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

.ends bias
