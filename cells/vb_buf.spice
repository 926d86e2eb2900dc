* Bank bias VB, a PMOS threshold replica buffered by a source follower
.subckt vb_buf VB NB VDD VSS

* replica: G sits one PMOS Vsg below VDD
XmRep G G VDD VDD sg13_lv_pmos w=12u l=0.5u ng=6
XmRepSink G NB VSS VSS sg13_lv_nmos w=1u l=0.5u

* follower, VB = VDD - Vsg - Vgs, about 0.15 V at 1.2 V
* VB follows the supply so that the varactors at high capacitance see VDD - VB plus the swing, under 1.5 V.
XmFol VDD G VB VSS sg13_lv_nmos w=60u l=0.13u ng=24
* 300 ohm: sinks the bank's power-up charge through the 1 kohm feeds
XrSink VB VSS VSS rppd w=4u l=7.5u
.ends vb_buf
