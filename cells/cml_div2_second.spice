* Second CML divide-by-2, clocked by the first divider through small MIMs

.subckt cml_div2_second VDD VSS CKP CKN NB QP QN

* clock coupling, about 10 fF, bottom plate on the gate side
* Ten times the 1 um clock gate, so most of the first divider's 0.15 V a side gets through.
XCP GP CKP cap_cmim w=2.6u l=2.6u
XCN GN CKN cap_cmim w=2.6u l=2.6u

* clock bias from NB, about 40 kohm
XRP GP NB VSS rhigh w=0.5u l=15u
XRN GN NB VSS rhigh w=0.5u l=15u

* loads, about 4.8 kohm
* Shorter loads lose more swing than they gain in speed: with 3.7 kohm the chain divided at slow
* only up to 7.4 GHz, with these up to 8.1 GHz.
XRMP VDD MP VSS rppd w=0.5u l=9u
XRMN VDD MN VSS rppd w=0.5u l=9u
XRSP VDD QP VSS rppd w=0.5u l=9u
XRSN VDD QN VSS rppd w=0.5u l=9u

* master, tracks while CKP is high
XM1 MN QN SM VSS sg13_lv_nmos w=2u l=0.13u
XM2 MP QP SM VSS sg13_lv_nmos w=2u l=0.13u
XM3 MN MP HM VSS sg13_lv_nmos w=2u l=0.13u
XM4 MP MN HM VSS sg13_lv_nmos w=2u l=0.13u

* clock devices, copies of the bias diode (about 50 uA each at tt)
* No tail: the first divider's outputs sit near 0.75 V at slow, which leaves a tail no headroom.
XMC1 SM GP VSS VSS sg13_lv_nmos w=1u l=0.13u
XMC2 HM GN VSS VSS sg13_lv_nmos w=1u l=0.13u

* slave, tracks while CKN is high
XM5 QN MP SS VSS sg13_lv_nmos w=2u l=0.13u
XM6 QP MN SS VSS sg13_lv_nmos w=2u l=0.13u
XM7 QN QP HS VSS sg13_lv_nmos w=2u l=0.13u
XM8 QP QN HS VSS sg13_lv_nmos w=2u l=0.13u
XMC3 SS GN VSS VSS sg13_lv_nmos w=1u l=0.13u
XMC4 HS GP VSS VSS sg13_lv_nmos w=1u l=0.13u

* start device
* About 7 uA from MN, so the divider leaves its balanced point in one phase when NB rises.
XMST MN NB VSS VSS sg13_lv_nmos w=0.15u l=0.13u

.ends cml_div2_second
