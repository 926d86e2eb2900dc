* Oscillator core: cross-coupled pair, top source and switched varactor bank
.subckt core P N CT VG VB RF0 RF1 RF2 RF3 RF4 RF5 RF6 RF7 RP0 RP1 RP2 RP3 RP4 RP5 RP6 RP7 C0 C1 C2 C3 C4 C5 C6 C7 DH DQ VDD VSS

* cross-coupled pair
* 32 um a side: gm/2 - gds/2 above 1.5x the code 0 tank loss at slow, top source fully on,
* and a Vgs low enough to leave the top source headroom at 1.08 V
XmP P N VSS VSS sg13_lv_nmos w=32u l=0.13u ng=16
XmN N P VSS VSS sg13_lv_nmos w=32u l=0.13u ng=16

* top source and centre tap decoupling
* 90 um: enough start-up current at slow with the gate at VSS
XmTop CT VG VDD VDD sg13_lv_pmos w=90u l=0.13u ng=30
XcCT CT VSS cap_cmim w=50u l=50u

* fixed tank capacitance, 10 um: sized on the extracted core so that code 255 clears 5.85 GHz
* at ff with wcs passives and code 0 clears 5.15 GHz at ss with bcs passives
XcFixP P VSS cap_cmim w=10u l=10u
XcFixN N VSS cap_cmim w=10u l=10u

* bank coupling and bias feeds
* 8 pF a side, sized for the top step at fast
XcBankP P BP cap_cmim w=73u l=73u
XcBankN N BN cap_cmim w=73u l=73u
* 500 ohm feeds: about 5 ns with the coupling MIM and the bank, since a bank bias that lags
* a code step drives the high-C cells out of inversion at slow
XrFeedP BP VB VSS rppd w=1u l=1.65u
XrFeedN BN VB VSS rppd w=1u l=1.65u

* unit array, row r and column c; unit u = 8r + c on even rows, 8r + 7 - c on odd rows
Xu0 BP BN RF0 RP0 C0 VDD VSS var_unit
Xu1 BP BN RF0 RP0 C1 VDD VSS var_unit
Xu2 BP BN RF0 RP0 C2 VDD VSS var_unit
Xu3 BP BN RF0 RP0 C3 VDD VSS var_unit
Xu4 BP BN RF0 RP0 C4 VDD VSS var_unit
Xu5 BP BN RF0 RP0 C5 VDD VSS var_unit
Xu6 BP BN RF0 RP0 C6 VDD VSS var_unit
Xu7 BP BN RF0 RP0 C7 VDD VSS var_unit
Xu15 BP BN RF1 RP1 C0 VDD VSS var_unit
Xu14 BP BN RF1 RP1 C1 VDD VSS var_unit
Xu13 BP BN RF1 RP1 C2 VDD VSS var_unit
Xu12 BP BN RF1 RP1 C3 VDD VSS var_unit
Xu11 BP BN RF1 RP1 C4 VDD VSS var_unit
Xu10 BP BN RF1 RP1 C5 VDD VSS var_unit
Xu9 BP BN RF1 RP1 C6 VDD VSS var_unit
Xu8 BP BN RF1 RP1 C7 VDD VSS var_unit
Xu16 BP BN RF2 RP2 C0 VDD VSS var_unit
Xu17 BP BN RF2 RP2 C1 VDD VSS var_unit
Xu18 BP BN RF2 RP2 C2 VDD VSS var_unit
Xu19 BP BN RF2 RP2 C3 VDD VSS var_unit
Xu20 BP BN RF2 RP2 C4 VDD VSS var_unit
Xu21 BP BN RF2 RP2 C5 VDD VSS var_unit
Xu22 BP BN RF2 RP2 C6 VDD VSS var_unit
Xu23 BP BN RF2 RP2 C7 VDD VSS var_unit
Xu31 BP BN RF3 RP3 C0 VDD VSS var_unit
Xu30 BP BN RF3 RP3 C1 VDD VSS var_unit
Xu29 BP BN RF3 RP3 C2 VDD VSS var_unit
Xu28 BP BN RF3 RP3 C3 VDD VSS var_unit
Xu27 BP BN RF3 RP3 C4 VDD VSS var_unit
Xu26 BP BN RF3 RP3 C5 VDD VSS var_unit
Xu25 BP BN RF3 RP3 C6 VDD VSS var_unit
Xu24 BP BN RF3 RP3 C7 VDD VSS var_unit
Xu32 BP BN RF4 RP4 C0 VDD VSS var_unit
Xu33 BP BN RF4 RP4 C1 VDD VSS var_unit
Xu34 BP BN RF4 RP4 C2 VDD VSS var_unit
Xu35 BP BN RF4 RP4 C3 VDD VSS var_unit
Xu36 BP BN RF4 RP4 C4 VDD VSS var_unit
Xu37 BP BN RF4 RP4 C5 VDD VSS var_unit
Xu38 BP BN RF4 RP4 C6 VDD VSS var_unit
Xu39 BP BN RF4 RP4 C7 VDD VSS var_unit
Xu47 BP BN RF5 RP5 C0 VDD VSS var_unit
Xu46 BP BN RF5 RP5 C1 VDD VSS var_unit
Xu45 BP BN RF5 RP5 C2 VDD VSS var_unit
Xu44 BP BN RF5 RP5 C3 VDD VSS var_unit
Xu43 BP BN RF5 RP5 C4 VDD VSS var_unit
Xu42 BP BN RF5 RP5 C5 VDD VSS var_unit
Xu41 BP BN RF5 RP5 C6 VDD VSS var_unit
Xu40 BP BN RF5 RP5 C7 VDD VSS var_unit
Xu48 BP BN RF6 RP6 C0 VDD VSS var_unit
Xu49 BP BN RF6 RP6 C1 VDD VSS var_unit
Xu50 BP BN RF6 RP6 C2 VDD VSS var_unit
Xu51 BP BN RF6 RP6 C3 VDD VSS var_unit
Xu52 BP BN RF6 RP6 C4 VDD VSS var_unit
Xu53 BP BN RF6 RP6 C5 VDD VSS var_unit
Xu54 BP BN RF6 RP6 C6 VDD VSS var_unit
Xu55 BP BN RF6 RP6 C7 VDD VSS var_unit
* unit 63 is a dummy held at high capacitance
Xu63 BP BN VSS VSS VSS VDD VSS var_unit
Xu62 BP BN RF7 RP7 C1 VDD VSS var_unit
Xu61 BP BN RF7 RP7 C2 VDD VSS var_unit
Xu60 BP BN RF7 RP7 C3 VDD VSS var_unit
Xu59 BP BN RF7 RP7 C4 VDD VSS var_unit
Xu58 BP BN RF7 RP7 C5 VDD VSS var_unit
Xu57 BP BN RF7 RP7 C6 VDD VSS var_unit
Xu56 BP BN RF7 RP7 C7 VDD VSS var_unit

* LSB cells
Xhalf BP BN DH VSS VSS VDD VSS var_half
Xquarter BP BN DQ VSS VSS VDD VSS var_quarter
.ends core
