* Encoder three-input NAND
.subckt enc_nand3 A B C Y VDD VSS
XMPA Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  $ w 1u: one pull-up alone matches enc_inv
XMPB Y B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  $ w 1u: as XMPA
XMPC Y C VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  $ w 1u: as XMPA
XMNA Y A mid1 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1  $ w 1.5u: three in series, same pull-down as enc_inv
XMNB mid1 B mid2 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1  $ w 1.5u: as XMNA
XMNC mid2 C VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1  $ w 1.5u: as XMNA
.ends enc_nand3
