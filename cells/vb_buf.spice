* Bank bias VB, a PMOS threshold replica buffered by a source follower
.subckt vb_buf VB NB VDD VSS

* replica: G sits one PMOS Vsg below VDD
XmRep G G VDD VDD sg13_lv_pmos w=12u l=0.5u ng=6
XmRepSink G NB VSS VSS sg13_lv_nmos w=1u l=0.5u

* follower, VB = VDD - Vsg - Vgs
* VB follows the supply, so a varactor at high capacitance sees about 1 V plus the bank swing
* across its oxide at any VDD.
XmFol VDD G VB VSS sg13_lv_nmos w=60u l=0.13u ng=24
* 300 ohm: sinks the bank's charge through the feeds after power-up and code steps
XrSink VB VSS VSS rppd w=4u l=4.3u
.ends vb_buf
