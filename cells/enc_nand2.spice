* Encoder two-input NAND
.subckt enc_nand2 A B Y VDD VSS
XMPA Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  $ w 1u: one pull-up alone matches enc_inv
XMPB Y B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  $ w 1u: as XMPA
XMNA Y A mid VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ w 1u: two in series, same pull-down as enc_inv
XMNB mid B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ w 1u: as XMNA
.ends enc_nand2
