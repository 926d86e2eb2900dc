* Encoder OR-AND-invert, Y = not ((A1 or A2) and B)
.subckt enc_oai21 A1 A2 B Y VDD VSS
XMPA1 stack A1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1  $ w 2u: two in series
XMPA2 Y A2 stack VDD sg13_lv_pmos w=2u l=0.13u ng=1  $ w 2u: as XMPA1
XMPB Y B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  $ w 1u: alone, matches enc_inv
XMNA1 Y A1 mid VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ w 1u: two in series on every pull-down path
XMNA2 Y A2 mid VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ w 1u: as XMNA1
XMNB mid B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ w 1u: in series with A1 or A2
.ends enc_oai21
