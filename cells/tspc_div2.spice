* TSPC divide-by-2 with its idle state forced

.subckt tspc_div2 VDD VSS CLK TEST_EN OUT

* The first stage sees at most 1.75 GHz (7.0 GHz / 4) and must toggle at 2.1 GHz. Clocked
* through the converter's inverters, these sizes divide to 5 GHz at slow, tt and fast.

* first stage, input from QB
XMP1 A QB VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XMP2 X CLK A VDD sg13_lv_pmos w=1.5u l=0.13u
XMN1 X QB VSS VSS sg13_lv_nmos w=0.75u l=0.13u

* second stage
XMP3 Y CLK VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XMN2 Y X B VSS sg13_lv_nmos w=2u l=0.13u
XMN3 B CLK VSS VSS sg13_lv_nmos w=2u l=0.13u

* third stage
XMP4 QB Y VDD VDD sg13_lv_pmos w=2u l=0.13u
XMN4 QB CLK C VSS sg13_lv_nmos w=2u l=0.13u
XMN5 C Y VSS VSS sg13_lv_nmos w=2u l=0.13u

* idle state
* With TEST_EN = 0 and CLK held low, QB would float to mid-rail. Holding it high drives X low
* and Y high, so every node is defined and the stage restarts from this state.
XMPR QB TEST_EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* output inverter, low while idle, drives the next stage's 7 um of clock gates
XMP6 OUT QB VDD VDD sg13_lv_pmos w=3u l=0.13u
XMN6 OUT QB VSS VSS sg13_lv_nmos w=1.5u l=0.13u

* wire loads, estimated
XwX X VSS cparasitic c=2f
XwY Y VSS cparasitic c=2f
XwQB QB VSS cparasitic c=2f
XwOUT OUT VSS cparasitic c=3f

.ends tspc_div2
