* Encoder three-input NOR
.subckt enc_nor3 A B C Y VDD VSS
XMPA mid1 A VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2  $ w 3u: three in series, same pull-up as enc_inv
XMPB mid2 B mid1 VDD sg13_lv_pmos w=3u l=0.13u ng=2  $ w 3u: as XMPA
XMPC Y C mid2 VDD sg13_lv_pmos w=3u l=0.13u ng=2  $ w 3u: as XMPA
XMNA Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ w 0.5u: one pull-down alone matches enc_inv
XMNB Y B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ w 0.5u: as XMNA
XMNC Y C VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ w 0.5u: as XMNA
.ends enc_nor3
