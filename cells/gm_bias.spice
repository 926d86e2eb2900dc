* Constant-gm bias reference on rppd
.subckt gm_bias PB NB VDD VSS

* beta multiplier, 4:1, about 20 uA
XmP1 NB PB VDD VDD sg13_lv_pmos w=2u l=0.5u
XmP2 PB PB VDD VDD sg13_lv_pmos w=2u l=0.5u
XmN1 NB NB VSS VSS sg13_lv_nmos w=1u l=0.5u
XmN2 PB NB RS VSS sg13_lv_nmos w=4u l=0.5u ng=2
XrS RS VSS VSS rppd w=1u l=23u

* start-up
* SU is coupled up with the supply ramp and stays high until NB is near its final level.
* XmStart pulls PB to VSS, not into NB: with its source on NB it lost its gate drive as NB
* rose at -40 C and the reference crept up for 9 ns.
XcSU VDD SU VDD VDD sg13_lv_pmos w=2u l=1u
XmPull SU VSS VDD VDD sg13_lv_pmos w=0.3u l=4u
* XmSense at 1 um: at 0.3 um SU stayed at 0.42 V at ss, -40 C, 1.32 V and XmStart leaked 0.4 uA
XmSense SU NB VSS VSS sg13_lv_nmos w=1u l=1u
XmStart PB SU VSS VSS sg13_lv_nmos w=0.3u l=0.5u
.ends gm_bias
