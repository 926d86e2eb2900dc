* Switched varactor quarter cell with its local decoder
.subckt var_quarter BP BN RF RP C VDD VSS

* varactors, gate on the bank node
* one finger of half the unit's width
XvarP K BP K K sg13_lv_pmos w=1.35u l=0.5u ng=1
XvarN K BN K K sg13_lv_pmos w=1.35u l=0.5u ng=1

* decoder K = not(RF + RP.C)
XpRF K1 RF VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XpRP K RP K1 VDD sg13_lv_pmos w=0.6u l=0.13u
XpC K C K1 VDD sg13_lv_pmos w=0.6u l=0.13u
XnRF K RF VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XnRP K RP K2 VSS sg13_lv_nmos w=0.3u l=0.13u
XnC K2 C VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* control node decoupling
* The P and N varactor currents add at 2f on K, so it is held by 91 fF in either state.
* A MIM over the cell: no channel in series and two devices fewer in the extraction.
XcDec K VSS cap_cmim w=10u l=6u
.ends var_quarter
