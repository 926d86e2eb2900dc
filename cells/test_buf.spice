* DIVCLK driver, gated by TEST_EN

.subckt test_buf VDD VSS IN TEST_EN DIVCLK

* nand
XMP1 G IN VDD VDD sg13_lv_pmos w=1u l=0.13u
XMP2 G TEST_EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XMN1 G IN M VSS sg13_lv_nmos w=1u l=0.13u
XMN2 M TEST_EN VSS VSS sg13_lv_nmos w=1u l=0.13u

* driver for about 25 fF of wire and clock pin
XMP3 DIVCLK G VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMN3 DIVCLK G VSS VSS sg13_lv_nmos w=2u l=0.13u

* wire loads, estimated
XwG G VSS cparasitic c=2f

.ends test_buf
