* Second CML divide-by-2, clocked by the first divider through small MIMs

.subckt cml_div2_second VDD VSS CKP CKN NB QP QN

* clock coupling, about 16 fF, bottom plate on the gate side
* It loads the first divider, which sets the chain's top frequency at ss, 1.08 V, wcs and
* 60 uA, so it is smaller than the first divider's 20 fF.
XCP GP CKP cap_cmim w=3.3u l=3.3u
XCN GN CKN cap_cmim w=3.3u l=3.3u

* clock bias from NB, about 40 kohm
XRP GP NB VSS rhigh w=0.5u l=15u
XRN GN NB VSS rhigh w=0.5u l=15u

* loads, about 2.4 kohm
* More current into half the load keeps the swing and halves the share of the wire loads.
* At 4.8 kohm and 50 uA the chain with its wire loads stopped at 6.53 GHz at slow.
XRMP VDD MP VSS rppd w=1u l=9u
XRMN VDD MN VSS rppd w=1u l=9u
XRSP VDD QP VSS rppd w=1u l=9u
XRSN VDD QN VSS rppd w=1u l=9u

* master, tracks while CKP is high
* 8 um pairs: the hold pair's gain sets regeneration, and with 4 um the latch stayed balanced
* from 4.4 to 7.0 GHz at ss with bcs passives and 40 uA.
XM1 MN QN SM VSS sg13_lv_nmos w=8u l=0.13u ng=4
XM2 MP QP SM VSS sg13_lv_nmos w=8u l=0.13u ng=4
XM3 MN MP HM VSS sg13_lv_nmos w=8u l=0.13u ng=4
XM4 MP MN HM VSS sg13_lv_nmos w=8u l=0.13u ng=4

* clock devices, 2.75 times the bias diode (about 140 uA each at tt)
* No tail: the first divider's outputs sit near 0.75 V at slow, which leaves a tail no headroom.
* The current sets the swing on the 2.4 kohm loads. At ss, bcs and 85 C twice the diode stopped
* below 7 GHz with IBIAS 34 uA, and three times with 10 fF of coupling lost the low end at 40 uA.
XMC1 SM GP VSS VSS sg13_lv_nmos w=2.75u l=0.13u
XMC2 HM GN VSS VSS sg13_lv_nmos w=2.75u l=0.13u

* slave, tracks while CKN is high
XM5 QN MP SS VSS sg13_lv_nmos w=8u l=0.13u ng=4
XM6 QP MN SS VSS sg13_lv_nmos w=8u l=0.13u ng=4
XM7 QN QP HS VSS sg13_lv_nmos w=8u l=0.13u ng=4
XM8 QP QN HS VSS sg13_lv_nmos w=8u l=0.13u ng=4
XMC3 SS GN VSS VSS sg13_lv_nmos w=2.75u l=0.13u
XMC4 HS GP VSS VSS sg13_lv_nmos w=2.75u l=0.13u

* start device
* About 7 uA from MN, so the divider leaves its balanced point in one phase when NB rises.
XMST MN NB VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* wire loads, estimated: the latch nodes across four fingers of each pair with their load
* bodies and the output line to the converter, and the clock gates behind the coupling MIMs
XwMP MP VSS cparasitic c=5f
XwMN MN VSS cparasitic c=5f
XwQP QP VSS cparasitic c=5f
XwQN QN VSS cparasitic c=5f
XwGP GP VSS cparasitic c=2f
XwGN GN VSS cparasitic c=2f

.ends cml_div2_second
