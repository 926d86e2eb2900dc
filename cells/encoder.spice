* Row and column thermometer encoder of the varactor array, with the half and quarter controls
.subckt encoder D0 D1 D2 D3 D4 D5 D6 D7 RF0 RF1 RF2 RF3 RF4 RF5 RF6 RF7 RP0 RP1 RP2 RP3 RP4 RP5 RP6 RP7
+ C0 C1 C2 C3 C4 C5 C6 C7 DH DQ VDD VSS

* input buffers
* Line-driver size, because each literal fans out to up to 20 gate inputs (about 60 fF).
XIN2N D2 D2N VDD VSS enc_drv
XIN2P D2N D2P VDD VSS enc_drv
XIN3N D3 D3N VDD VSS enc_drv
XIN3P D3N D3P VDD VSS enc_drv
XIN4N D4 D4N VDD VSS enc_drv
XIN4P D4N D4P VDD VSS enc_drv
XIN5N D5 D5N VDD VSS enc_drv
XIN5P D5N D5P VDD VSS enc_drv
XIN6N D6 D6N VDD VSS enc_drv
XIN6P D6N D6P VDD VSS enc_drv
XIN7N D7 D7N VDD VSS enc_drv
XIN7P D7N D7P VDD VSS enc_drv

* rows full, inverted: row index D7 D6 D5 greater than r
XRF0 D7P D6P D5P RF0N VDD VSS enc_nor3
XRF1 D7P D6P RF1N VDD VSS enc_nor2
XRF2 D6P D5P D7P RF2N VDD VSS enc_aoi21
XRF4 D6P D5P D7P RF4N VDD VSS enc_oai21
XRF5 D7P D6P RF5N VDD VSS enc_nand2
XRF6 D7P D6P D5P RF6N VDD VSS enc_nand3

* row partial, inverted: row index equal to r
XRP0 D7N D6N D5N RP0N VDD VSS enc_nand3
XRP1 D7N D6N D5P RP1N VDD VSS enc_nand3
XRP2 D7N D6P D5N RP2N VDD VSS enc_nand3
XRP3 D7N D6P D5P RP3N VDD VSS enc_nand3
XRP4 D7P D6N D5N RP4N VDD VSS enc_nand3
XRP5 D7P D6N D5P RP5N VDD VSS enc_nand3
XRP6 D7P D6P D5N RP6N VDD VSS enc_nand3
XRP7 D7P D6P D5P RP7N VDD VSS enc_nand3

* column thermometer: column count D4 D3 D2 greater than c
XTH0 D4P D3P D2P T0N VDD VSS enc_nor3
XTH1 D4P D3P T1N VDD VSS enc_nor2
XTH2 D3P D2P D4P T2N VDD VSS enc_aoi21
XTH4 D3P D2P D4P T4N VDD VSS enc_oai21
XTH5 D4P D3P T5N VDD VSS enc_nand2
XTH6 D4P D3P D2P T6N VDD VSS enc_nand3
XTI0 T0N T0 VDD VSS enc_inv
XTI1 T1N T1 VDD VSS enc_inv
XTI2 T2N T2 VDD VSS enc_inv
XTI4 T4N T4 VDD VSS enc_inv
XTI5 T5N T5 VDD VSS enc_inv
XTI6 T6N T6 VDD VSS enc_inv

* column select, inverted: T[c] in even rows, T[7-c] in odd rows
XCS0 D5N T0 C0N VDD VSS enc_nand2
XCS1 D5N T1 D5P T6 C1N VDD VSS enc_aoi22
XCS2 D5N T2 D5P T5 C2N VDD VSS enc_aoi22
XCS3 D5N D4P D5P T4 C3N VDD VSS enc_aoi22
XCS4 D5N T4 D5P D4P C4N VDD VSS enc_aoi22
XCS5 D5N T5 D5P T2 C5N VDD VSS enc_aoi22
XCS6 D5N T6 D5P T1 C6N VDD VSS enc_aoi22
XCS7 D5P T0 C7N VDD VSS enc_nand2

* half and quarter
XLSB1 D1 D1N VDD VSS enc_inv
XLSB0 D0 D0N VDD VSS enc_inv

* line drivers
XDRF0 RF0N RF0 VDD VSS enc_drv
XDRF1 RF1N RF1 VDD VSS enc_drv
XDRF2 RF2N RF2 VDD VSS enc_drv
XDRF3 D7N RF3 VDD VSS enc_drv
XDRF4 RF4N RF4 VDD VSS enc_drv
XDRF5 RF5N RF5 VDD VSS enc_drv
XDRF6 RF6N RF6 VDD VSS enc_drv
XDRF7 VDD RF7 VDD VSS enc_drv
XDRP0 RP0N RP0 VDD VSS enc_drv
XDRP1 RP1N RP1 VDD VSS enc_drv
XDRP2 RP2N RP2 VDD VSS enc_drv
XDRP3 RP3N RP3 VDD VSS enc_drv
XDRP4 RP4N RP4 VDD VSS enc_drv
XDRP5 RP5N RP5 VDD VSS enc_drv
XDRP6 RP6N RP6 VDD VSS enc_drv
XDRP7 RP7N RP7 VDD VSS enc_drv
XDC0 C0N C0 VDD VSS enc_drv
XDC1 C1N C1 VDD VSS enc_drv
XDC2 C2N C2 VDD VSS enc_drv
XDC3 C3N C3 VDD VSS enc_drv
XDC4 C4N C4 VDD VSS enc_drv
XDC5 C5N C5 VDD VSS enc_drv
XDC6 C6N C6 VDD VSS enc_drv
XDC7 C7N C7 VDD VSS enc_drv
XDH D1N DH VDD VSS enc_drv
XDQ D0N DQ VDD VSS enc_drv

.ends encoder
