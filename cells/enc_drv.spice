* Row and column line driver
.subckt enc_drv A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2  $ w 4u: 0.1 ns rise into 8 decoder inputs and 25 fF of line (about 50 fF)
XMN Y A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2  $ w 2u: 0.1 ns fall into the same load
.ends enc_drv
