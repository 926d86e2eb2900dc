* Encoder inverter, internal nets
.subckt enc_inv A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  $ w 1u: twice n, for equal rise and fall
XMN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ w 0.5u: drives one line driver or two gate inputs
.ends enc_inv
