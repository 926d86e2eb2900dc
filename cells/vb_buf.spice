* Bank bias VB, a PMOS threshold replica buffered by a source follower
.subckt vb_buf VB NB VDD VSS

* replica: G sits one PMOS Vsg below VDD
XmRep G G VDD VDD sg13_lv_pmos w=12u l=0.5u ng=6
XmRepSink G NB VSS VSS sg13_lv_nmos w=1u l=0.5u

* follower gate tapped at 0.72 of the replica's Vsg below VDD, which lifts VB by about 0.1 V
* and takes as much off the oxide of the high-capacitance varactors after a code step
XrTopTap VDD T VSS rhigh w=0.5u l=16.8u
XrTapG T G VSS rhigh w=0.5u l=6.5u

* follower, VB = VDD - 0.72 Vsg - Vgs
* VB follows the supply, so a varactor at high capacitance sees about 1 V plus the bank swing
* across its oxide at any VDD.
XmFol VDD T VB VSS sg13_lv_nmos w=60u l=0.13u ng=24
* 300 ohm: sinks the bank's charge through the feeds after power-up and code steps
XrSink VB VSS VSS rppd w=4u l=4.3u
.ends vb_buf
