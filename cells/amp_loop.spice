* Amplitude loop: peak detector and OTA on the top source's gate
.subckt amp_loop P N CT VG PB NB VDD VSS

* set point, CT plus I x R
XmSet RG PB VDD VDD sg13_lv_pmos w=2u l=0.5u
* rhigh, not rppd: its negative temperature coefficient cancels most of the rise of the
* constant-gm current, so the swing moves less over the corners.
XrSet RG CT VSS rhigh w=0.5u l=4.2u

* peak detector on P and N
XmDetP VDD P PK VSS sg13_lv_nmos w=4u l=0.13u ng=2
XmDetN VDD N PK VSS sg13_lv_nmos w=4u l=0.13u ng=2
XcDet PK VSS cap_cmim w=15u l=15u
XmDetSink PK NB VSS VSS sg13_lv_nmos w=2u l=0.5u

* matched reference follower at the set point
XmRefP VDD RG PR VSS sg13_lv_nmos w=4u l=0.13u ng=2
XmRefN VDD RG PR VSS sg13_lv_nmos w=4u l=0.13u ng=2
XcRef PR VSS cap_cmim w=15u l=15u
XmRefSink PR NB VSS VSS sg13_lv_nmos w=2u l=0.5u

* OTA, VG rises with the swing
XmTail TAIL NB VSS VSS sg13_lv_nmos w=6u l=0.5u ng=3
XmInP D1 PK TAIL VSS sg13_lv_nmos w=8u l=0.5u ng=4
XmInN VG PR TAIL VSS sg13_lv_nmos w=8u l=0.5u ng=4
XmLoadD D1 D1 VDD VDD sg13_lv_pmos w=8u l=0.5u ng=4
XmLoad VG D1 VDD VDD sg13_lv_pmos w=8u l=0.5u ng=4

* dominant pole
XcComp VG VSS cap_cmim w=22u l=22u

* swing limiter
* Two NMOS drops from the larger tank node lift VG when the swing overshoots before the OTA
* is biased, at fast power-up for instance. It needs no bias and stays off at the set point.
XmLimP VDD P LIM VSS sg13_lv_nmos w=30u l=0.13u ng=15
XmLimN VDD N LIM VSS sg13_lv_nmos w=30u l=0.13u ng=15
XmLimD LIM LIM VG VSS sg13_lv_nmos w=30u l=0.13u ng=15

* power-up pull-down
* It holds the top source fully on until the OTA is biased, so the pair starts without gm_bias.
XrDown VG VSS VSS rhigh w=0.5u l=36u
.ends amp_loop
