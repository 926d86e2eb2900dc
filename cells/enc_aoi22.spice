* Encoder AND-OR-invert, Y = not (A1 and A2 or B1 and B2)
.subckt enc_aoi22 A1 A2 B1 B2 Y VDD VSS
XMPA1 mid A1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1  $ w 2u: two in series on every pull-up path
XMPA2 mid A2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1  $ w 2u: as XMPA1
XMPB1 Y B1 mid VDD sg13_lv_pmos w=2u l=0.13u ng=1  $ w 2u: as XMPA1
XMPB2 Y B2 mid VDD sg13_lv_pmos w=2u l=0.13u ng=1  $ w 2u: as XMPA1
XMNA1 Y A1 stacka VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ w 1u: two in series
XMNA2 stacka A2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ w 1u: as XMNA1
XMNB1 Y B1 stackb VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ w 1u: as XMNA1
XMNB2 stackb B2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ w 1u: as XMNA1
.ends enc_aoi22
