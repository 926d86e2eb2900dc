* CML master-slave divide-by-2, clock AC-coupled from the tank

.subckt cml_div2 VDD VSS P N TEST_EN NB QP QN

* enable inverter
XMPE ENB TEST_EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMNE ENB TEST_EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* clock coupling, about 20 fF, bottom plate on the gate side
* 20 fF passes about 0.6 of the tank swing to the gates and keeps the input near 9 fF.
XCP CKP P cap_cmim w=3.6u l=3.6u
XCN CKN N cap_cmim w=3.6u l=3.6u

* clock bias from NB, about 20 kohm, far above the coupling's 1.8 kohm at 4.4 GHz
XRP CKP NB VSS rhigh w=0.5u l=7.5u
XRN CKN NB VSS rhigh w=0.5u l=7.5u

* mode-pull trim
* Inverted while TEST_EN = 0 and depleted while it is 1, so it makes up for the clock devices'
* gate capacitance, which falls when they are off. 1.2 um keeps the input within 0.3 fF.
XMTP ENB CKP ENB VDD sg13_lv_pmos w=1.2u l=0.5u
XMTN ENB CKN ENB VDD sg13_lv_pmos w=1.2u l=0.5u

* load header
* Off with TEST_EN = 0, because the clock gates still swing about 0.25 V around VSS then.
XMH VT ENB VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8

* loads, about 1.9 kohm
* 7 um long for gain: with 3.6 um the divider stayed balanced at 4.4 GHz (tt).
XRMP VT MP VSS rppd w=1u l=7u
XRMN VT MN VSS rppd w=1u l=7u
XRSP VT QP VSS rppd w=1u l=7u
XRSN VT QN VSS rppd w=1u l=7u

* master, tracks while CKP is high
* 6 um pairs: the hold pair's gain must stay above 1 at slow, 2 um left the divider balanced.
XM1 MN QN SM VSS sg13_lv_nmos w=6u l=0.13u ng=3
XM2 MP QP SM VSS sg13_lv_nmos w=6u l=0.13u ng=3
XM3 MN MP HM VSS sg13_lv_nmos w=6u l=0.13u ng=3
XM4 MP MN HM VSS sg13_lv_nmos w=6u l=0.13u ng=3

* clock devices, the mirror's tail, 3.5 times the diode (about 175 uA each at tt)
XMC1 SM CKP VSS VSS sg13_lv_nmos w=3.5u l=0.13u ng=2
XMC2 HM CKN VSS VSS sg13_lv_nmos w=3.5u l=0.13u ng=2

* slave, tracks while CKN is high
XM5 QN MP SS VSS sg13_lv_nmos w=6u l=0.13u ng=3
XM6 QP MN SS VSS sg13_lv_nmos w=6u l=0.13u ng=3
XM7 QN QP HS VSS sg13_lv_nmos w=6u l=0.13u ng=3
XM8 QP QN HS VSS sg13_lv_nmos w=6u l=0.13u ng=3
XMC3 SS CKN VSS VSS sg13_lv_nmos w=3.5u l=0.13u ng=2
XMC4 HS CKP VSS VSS sg13_lv_nmos w=3.5u l=0.13u ng=2

* start device
* A 10 uA mirror leg on MN unbalances the master by about 20 mV. Without it the simulated
* divider can sit at its balanced point after TEST_EN rises, because nothing breaks the symmetry.
XMST MN NB VSS VSS sg13_lv_nmos w=0.2u l=0.13u

* wire loads, estimated: 20 to 30 um of Metal1 and Metal2 and the load body on each latch node,
* the output line to the second divider, and the clock lines from the coupling MIMs
XwMP MP VSS cparasitic c=5f
XwMN MN VSS cparasitic c=5f
XwQP QP VSS cparasitic c=5f
XwQN QN VSS cparasitic c=5f
XwCKP CKP VSS cparasitic c=3f
XwCKN CKN VSS cparasitic c=3f

.ends cml_div2
