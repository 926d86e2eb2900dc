* Encoder AND-OR-invert, Y = not (A1 and A2 or B)
.subckt enc_aoi21 A1 A2 B Y VDD VSS
XMPA1 mid A1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1  $ w 2u: two in series on every pull-up path
XMPA2 mid A2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1  $ w 2u: as XMPA1
XMPB Y B mid VDD sg13_lv_pmos w=2u l=0.13u ng=1  $ w 2u: in series with A1 or A2
XMNA1 Y A1 stack VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ w 1u: two in series
XMNA2 stack A2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ w 1u: as XMNA1
XMNB Y B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ w 0.5u: alone, matches enc_inv
.ends enc_aoi21
