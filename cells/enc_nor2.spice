* Encoder two-input NOR
.subckt enc_nor2 A B Y VDD VSS
XMPA mid A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1  $ w 2u: two in series, same pull-up as enc_inv
XMPB Y B mid VDD sg13_lv_pmos w=2u l=0.13u ng=1  $ w 2u: as XMPA
XMNA Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ w 0.5u: one pull-down alone matches enc_inv
XMNB Y B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ w 0.5u: as XMNA
.ends enc_nor2
