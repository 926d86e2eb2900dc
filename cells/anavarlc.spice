* anavarlc top level
.subckt anavarlc VDD VSS D0 D1 D2 D3 D4 D5 D6 D7 OUTP OUTN TEST_EN IBIAS DIVCLK

* encoder
Xenc D0 D1 D2 D3 D4 D5 D6 D7
+ RF0 RF1 RF2 RF3 RF4 RF5 RF6 RF7 RP0 RP1 RP2 RP3 RP4 RP5 RP6 RP7
+ C0 C1 C2 C3 C4 C5 C6 C7 DH DQ VDD VSS encoder

* tank, pair and bank
Xcoil OUTP OUTN CT coil
Xcore OUTP OUTN CT VG VB
+ RF0 RF1 RF2 RF3 RF4 RF5 RF6 RF7 RP0 RP1 RP2 RP3 RP4 RP5 RP6 RP7
+ C0 C1 C2 C3 C4 C5 C6 C7 DH DQ VDD VSS core

* amplitude loop and references
Xloop OUTP OUTN CT VG PB NB VDD VSS amp_loop
Xgmb PB NB VDD VSS gm_bias
Xvb VB NB VDD VSS vb_buf

* test path
Xbias VDD VSS IBIAS TEST_EN TB bias
Xcml VDD VSS OUTP OUTN TEST_EN TB QP QN cml_div2
Xcml2 VDD VSS QP QN TB Q4P Q4N cml_div2_second
Xconv VDD VSS Q4P Q4N TEST_EN TB Q4 cml2cmos
Xtspc1 VDD VSS Q4 TEST_EN Q8 tspc_div2
Xtspc2 VDD VSS Q8 TEST_EN Q16 tspc_div2
Xbuf VDD VSS Q16 TEST_EN DIVCLK test_buf
.ends anavarlc
