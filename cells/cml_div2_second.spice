* Second CML divide-by-2, clocked by the first divider through small MIMs

.subckt cml_div2_second VDD VSS CKP CKN NB QP QN

* clock coupling, about 20 fF, bottom plate on the gate side
* Ten times the 2 um clock gate, so most of the first divider's 0.15 V a side gets through.
XCP GP CKP cap_cmim w=3.7u l=3.7u
XCN GN CKN cap_cmim w=3.7u l=3.7u

* clock bias from NB, about 40 kohm
XRP GP NB VSS rhigh w=0.5u l=15u
XRN GN NB VSS rhigh w=0.5u l=15u

* loads, about 2.4 kohm
* Twice the current at half the load keeps the swing and halves the share of the wire loads.
* At 4.8 kohm and 50 uA the chain with its wire loads stopped at 6.53 GHz at slow.
XRMP VDD MP VSS rppd w=1u l=9u
XRMN VDD MN VSS rppd w=1u l=9u
XRSP VDD QP VSS rppd w=1u l=9u
XRSN VDD QN VSS rppd w=1u l=9u

* master, tracks while CKP is high
XM1 MN QN SM VSS sg13_lv_nmos w=4u l=0.13u ng=2
XM2 MP QP SM VSS sg13_lv_nmos w=4u l=0.13u ng=2
XM3 MN MP HM VSS sg13_lv_nmos w=4u l=0.13u ng=2
XM4 MP MN HM VSS sg13_lv_nmos w=4u l=0.13u ng=2

* clock devices, twice the bias diode (about 100 uA each at tt)
* No tail: the first divider's outputs sit near 0.75 V at slow, which leaves a tail no headroom.
XMC1 SM GP VSS VSS sg13_lv_nmos w=2u l=0.13u
XMC2 HM GN VSS VSS sg13_lv_nmos w=2u l=0.13u

* slave, tracks while CKN is high
XM5 QN MP SS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XM6 QP MN SS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XM7 QN QP HS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XM8 QP QN HS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMC3 SS GN VSS VSS sg13_lv_nmos w=2u l=0.13u
XMC4 HS GP VSS VSS sg13_lv_nmos w=2u l=0.13u

* start device
* About 7 uA from MN, so the divider leaves its balanced point in one phase when NB rises.
XMST MN NB VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* wire loads, estimated: the latch nodes with their load bodies and the output line to the
* converter, and the clock gates behind the coupling MIMs
XwMP MP VSS cparasitic c=4f
XwMN MN VSS cparasitic c=4f
XwQP QP VSS cparasitic c=4f
XwQN QN VSS cparasitic c=4f
XwGP GP VSS cparasitic c=2f
XwGN GN VSS cparasitic c=2f

.ends cml_div2_second
