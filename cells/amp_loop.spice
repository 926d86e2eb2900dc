* Amplitude loop: peak detector and OTA on the top source's gate
.subckt amp_loop P N CT VG PB NB VDD VSS

* peak detector on P and N
XmDetP VDD P PK VSS sg13_lv_nmos w=4u l=0.13u ng=2
XmDetN VDD N PK VSS sg13_lv_nmos w=4u l=0.13u ng=2
XcDet PK VSS cap_cmim w=15u l=15u
XmDetSink PK NB VSS VSS sg13_lv_nmos w=2u l=0.5u

* matched reference follower at the tank's common mode
XmRefP VDD CT PS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XmRefN VDD CT PS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XmRefSink PS NB VSS VSS sg13_lv_nmos w=2u l=0.5u
* sinks the set-point current too, so the follower runs at the detector's current
XmRefSinkSet PS NB VSS VSS sg13_lv_nmos w=1u l=0.5u

* set point, PS plus I x R
* Vset sits above the follower's source, not above CT: at slow CT is near 0.86 V and a mirror
* feeding CT + Vset had no headroom left at 1.08 V, so the swing fell with the supply.
* rhigh, not rppd: its negative temperature coefficient cancels most of the rise of the
* constant-gm current, so the swing moves less over the corners.
XmSet PR PB VDD VDD sg13_lv_pmos w=2u l=0.5u
XrSet PR PS VSS rhigh w=0.5u l=3u
XcRef PR VSS cap_cmim w=15u l=15u

* OTA, VG rises with the swing
* The inputs are PMOS because PR sits near 0.35 V at slow, where an NMOS pair left its tail
* no headroom and sank only about 3 uA into VG. The tail current comes through its own diode,
* since a tail mirrored from PB slowed the bias start-up by 3.7 ns.
* tail at six times the NB current, inputs 16 um to stay near weak inversion
XmTailRef TB NB VSS VSS sg13_lv_nmos w=6u l=0.5u ng=3
XmTailD TB TB VDD VDD sg13_lv_pmos w=12u l=0.5u ng=6
XmTail TAIL TB VDD VDD sg13_lv_pmos w=12u l=0.5u ng=6
XmInP D1 PK TAIL TAIL sg13_lv_pmos w=16u l=0.5u ng=8
XmInN VG PR TAIL TAIL sg13_lv_pmos w=16u l=0.5u ng=8
XmLoadD D1 D1 VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2
XmLoad VG D1 VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2

* dominant pole
* The second MIM (1.1 pF) more than doubles the pole for the loop's phase margin, and its 2.9 kohm
* keeps it off VG for the first nanoseconds, so the limiter can still pull VG up at power-up.
XcComp VG VSS cap_cmim w=22u l=22u
XrSlow VG CS VSS rppd w=1u l=11u
XcSlow CS VSS cap_cmim w=27u l=27u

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
